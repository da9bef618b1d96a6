#!/usr/bin/env python3
"""Settling, overshoot and reversal of each range change in the cal deck's waveforms."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rawfile  # noqa: E402

BLIND = 100e-9      # after an act edge, the steering switches' own charge is not judged
SETTLE = 20e-6      # the output must be within 1% of its final value from here on
FINAL = 5e-6        # the final value is the mean of this much before the next edge or the end


def edges(time, act):
    """Times at which act crosses half its swing, with the direction (+1 rising)."""
    high = max(act)
    found = []
    for k in range(1, len(time)):
        a, b = act[k - 1] - high / 2, act[k] - high / 2
        if a < 0 <= b or a >= 0 > b:
            t = time[k - 1] + (time[k] - time[k - 1]) * (-a / (b - a))
            found.append((t, 1 if b >= 0 else -1))
    return found


def mean(time, values, start, stop):
    """Time average by the trapezoid rule between start and stop."""
    area = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
        v0 = values[k - 1] + slope * (t0 - time[k - 1])
        v1 = values[k - 1] + slope * (t1 - time[k - 1])
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / (stop - start)


def judge(time, current, start, stop, direction):
    """Settling, overshoot and reversal (current into the pin) of one change, in % of its final value."""
    final = mean(time, current, stop - FINAL, stop)
    window = [(t, i) for t, i in zip(time, current) if start + BLIND <= t <= stop]
    settle = max(abs(i - final) for t, i in window if t >= start + SETTLE) / final * 100
    crossed = [k for k, (t, i) in enumerate(window) if (i - final) * direction >= 0]
    overshoot = 0.0
    if crossed:
        overshoot = max((i - final) * direction for t, i in window[crossed[0]:]) / final * 100
    reversal = max(0.0, -min(i for t, i in window)) / final * 100
    return final, settle, overshoot, reversal


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plots = rawfile.read(folder / "jacur_cal.raw")
    plot = plots[0] if isinstance(plots, list) else plots
    time, act, current = plot.vector("time"), plot.vector("v(act)"), plot.vector("i(iout)")
    found = edges(time, act)
    if [d for _, d in found] != [1, -1]:
        print(f"range_edges: expected act to rise once and fall once, found {found}")
        return 1
    (rise, _), (fall, _) = found
    names = {1: "rise", -1: "fall"}
    for (start, direction), stop in ((found[0], fall), (found[1], time[-1])):
        final, settle, overshoot, reversal = judge(time, current, start, stop, direction)
        name = names[direction]
        print(f"settle_{name}_pct = {settle:.5f}")
        print(f"overshoot_{name}_pct = {overshoot:.5f}")
        print(f"reversal_{name}_pct = {reversal:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
