import struct
from pathlib import Path


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, variables, columns):
        self.title = title
        self.name = name  # Plotname: "Transient Analysis", "AC Analysis", ...
        self.flags = flags
        self.variables = variables  # [(name, type)] in the file's order, the scale first
        self._columns = columns
        self._lower = {name.lower(): index for index, (name, _) in enumerate(variables)}

    @property
    def names(self):
        return [name for name, _ in self.variables]

    @property
    def points(self):
        return len(self._columns[0]) if self._columns else 0

    def has(self, name):
        return name.lower() in self._lower

    def vector(self, name):
        """The values of one vector, found by name without regard to case."""
        index = self._lower.get(name.lower())
        if index is None:
            raise RawError(f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.names)}")
        return self._columns[index]

    def scale(self):
        return self._columns[0]


def _header(data, start, path):
    """The header's fields and the variables from start, and where its Binary: or Values: line ends."""
    fields, variables = {}, []
    position = start
    reading_variables = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before a Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if reading_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise RawError(f"{path}: not a variable line: {line!r}")
            if int(words[0]) != len(variables):
                raise RawError(f"{path}: variable {words[0]} out of order")
            variables.append((words[1], words[2]))
            reading_variables -= 1
            continue
        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise RawError(f"{path}: not a header line: {line!r}")
            continue
        key = key.strip().lower()
        if key == "variables":
            try:
                reading_variables = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: Variables: before a valid No. Variables:") from None
            continue
        if key in ("binary", "values"):
            return fields, variables, key, position
        fields[key] = value.strip()


def _number(text, path):
    try:
        return float(text)
    except ValueError:
        raise RawError(f"{path}: not a number: {text!r}") from None


def read(path):
    """Every plot in an ngspice raw file."""
    path = Path(path)
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data) and data[position:].strip():
        fields, variables, kind, position = _header(data, position, path)
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in fields:
                raise RawError(f"{path}: no {key.title()}: in the header")
        try:
            count, points = int(fields["no. variables"]), int(fields["no. points"])
        except ValueError:
            raise RawError(f"{path}: No. Variables or No. Points is not a whole number") from None
        if len(variables) != count or count < 1:
            raise RawError(f"{path}: {len(variables)} variables listed, the header says {count}")
        complex_values = "complex" in fields["flags"].lower().split()
        columns = [[] for _ in range(count)]
        if kind == "binary":
            width = 16 if complex_values else 8
            size = width * count * points
            if position + size > len(data):
                raise RawError(f"{path}: binary data ends after {len(data) - position} of {size} bytes")
            values = struct.unpack_from(f"<{size // 8}d", data, position)
            position += size
            step = 2 if complex_values else 1
            for point in range(points):
                base = point * count * step
                for index in range(count):
                    at = base + index * step
                    columns[index].append(complex(values[at], values[at + 1]) if complex_values else values[at])
        else:
            # each point opens with its index, then one value a variable (re,im when complex)
            per_point = count + 1
            words = []
            for line in data[position:].decode("latin-1").splitlines(keepends=True):
                if len(words) >= points * per_point:
                    break
                position += len(line)
                words += line.split()
            if len(words) < points * per_point:
                raise RawError(f"{path}: ASCII values end after {len(words)} of {points * per_point} words")
            for point in range(points):
                row = words[point * per_point:(point + 1) * per_point]
                for index, text in enumerate(row[1:]):
                    if complex_values:
                        real, _, imaginary = text.partition(",")
                        columns[index].append(complex(_number(real, path), _number(imaginary or "0", path)))
                    else:
                        columns[index].append(_number(text, path))
        plots.append(Plot(fields.get("title", ""), fields["plotname"], fields["flags"], variables, columns))
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def write_binary(path, name, variables, columns, title="test"):
    """A real binary raw file as ngspice writes it; for the tests of the reader."""
    points = len(columns[0])
    lines = [f"Title: {title}", "Date: -", f"Plotname: {name}", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{vector}\t{kind}" for index, (vector, kind) in enumerate(variables)]
    body = b"".join(struct.pack(f"<{len(columns)}d", *row) for row in zip(*columns))
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)
