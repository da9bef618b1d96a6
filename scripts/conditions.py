import sys

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "fs": "fs_cold"}
TEMPERATURE = (-40.0, 125.0)
SUPPLY = (1.7, 1.95)

# make sim's ripple: amplitude in mV, frequency in Hz, start phase in degrees
RIPPLE_MV = (1.0, 100.0)
RIPPLE_HZ = (1e3, 10e6)
RIPPLE_PHASE = (0.0, 360.0)


def number(name, text, span, unit, limit="the specification"):
    low, high = span
    use = f"use {low:g} to {high:g} {unit}"
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a number: {use}") from None
    if not low <= value <= high:
        raise ValueError(f"{name}={value:g} is outside {limit}: {use}")
    return value


def options(corner, temperature="", supply=""):
    if corner not in CORNERS:
        raise ValueError(f"unknown CORNER={corner!r}: use one of {', '.join(CORNERS)}")
    words = ["--corner", CORNERS[corner]]
    for name, text, span, unit in (("TEMP", temperature, TEMPERATURE, "C"), ("VDD", supply, SUPPLY, "V")):
        if text == "":
            continue
        value = number(name, text, span, unit)
        words += ["--at", f"{'temp' if name == 'TEMP' else 'vdd'}={value:g}"]
    return words


def ripple_options(amplitude="", frequency="", phase=""):
    """The ripple_cal bench's parameters, with its waveforms written; none without RIPPLE_MV."""
    if amplitude == "":
        if frequency != "" or phase != "":
            raise ValueError("RIPPLE_HZ and RIPPLE_PHASE need RIPPLE_MV, the ripple's amplitude in mV")
        return []
    if frequency == "":
        raise ValueError("RIPPLE_MV needs RIPPLE_HZ, the ripple's frequency in Hz")
    limit = "the ripple bench's range"
    millivolts = number("RIPPLE_MV", amplitude, RIPPLE_MV, "mV", limit)
    hertz = number("RIPPLE_HZ", frequency, RIPPLE_HZ, "Hz", limit)
    degrees = number("RIPPLE_PHASE", phase or "0", RIPPLE_PHASE, "degrees", limit)
    return ["--at", f"ripple_amplitude={millivolts / 1000:g}", "--at", f"ripple_hz={hertz:g}",
            "--at", f"ripple_phase={degrees:g}", "--at", "waveforms=1"]


if __name__ == "__main__":
    try:
        print(" ".join(options(*sys.argv[1:4]) + ripple_options(*sys.argv[4:7])))
    except (ValueError, TypeError) as error:
        sys.exit(f"make: {error}")
