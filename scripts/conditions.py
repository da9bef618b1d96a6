import sys

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "fs": "fs_cold"}
TEMPERATURE = (-40.0, 125.0)
SUPPLY = (1.7, 1.95)


def options(corner, temperature="", supply=""):
    if corner not in CORNERS:
        raise ValueError(f"unknown CORNER={corner!r}: use one of {', '.join(CORNERS)}")
    words = ["--corner", CORNERS[corner]]
    for name, text, (low, high), unit in (("TEMP", temperature, TEMPERATURE, "C"), ("VDD", supply, SUPPLY, "V")):
        if text == "":
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name}={text!r} is not a number: use {low:g} to {high:g} {unit}") from None
        if not low <= value <= high:
            raise ValueError(f"{name}={value:g} is outside the specification: use {low:g} to {high:g} {unit}")
        words += ["--at", f"{'temp' if name == 'TEMP' else 'vdd'}={value:g}"]
    return words


if __name__ == "__main__":
    try:
        print(" ".join(options(*sys.argv[1:4])))
    except (ValueError, TypeError) as error:
        sys.exit(f"make: {error}")
