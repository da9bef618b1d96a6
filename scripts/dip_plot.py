import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots  # noqa: E402
import rawfile  # noqa: E402

BENCHES = ("dip", "dip_recovery")
RECORD = "dip_run.txt"
TABLE = "dip_table.md"
RAW = "jacur_dip.raw"
FIGURES = ("code", "lock_us", "recovery_1v0_pct", "recovery_0v6_pct", "overshoot_1v0_pct", "overshoot_0v6_pct")
LOGS = {"dip": "dip_cells.log"}  # the dip bench's script runs the cells deck under this log; decks print in run.log
BEFORE = ("first_before", "second_before")  # the deck's mean output over the 5 us before each dip
DIPS = ("1.0 V", "0.6 V")
RECOVERY_LIMIT = 1.0  # dip_recovery_1v0 and dip_recovery_0v6, %
BACK_V = 1.7
SETTLE_US = 20.0
START_US = 130.0


@dataclass
class Result:
    bench: str
    corner: str
    folder: Path
    figures: dict  # FIGURES by name


# THE RUN

def log_name(bench):
    return LOGS.get(bench, "run.log")


def collect(run, benches, corners):
    """Every bench at every corner, each with its figures; a missing folder, raw file or figure fails."""
    results = []
    for bench in benches:
        for corner, folder in plots.pick_corners(run, bench, corners):
            plots.need_file(folder / RAW, f"waveforms of the {bench} bench")
            figures = {name: plots.figure(folder / log_name(bench), name) for name in FIGURES}
            results.append(Result(bench, corner, folder, figures))
    return results


def worst(results, name="recovery_0v6_pct"):
    """The result whose figure lies furthest from zero; the first of equals in the order given."""
    found = None
    for result in results:
        if found is None or abs(result.figures[name]) > abs(found.figures[name]):
            found = result
    return found


def drawn(results, bench):
    """The bench's results at tt and at the other corner with the largest recovery after the 0.6 V dip, each with
    a note for its title."""
    runs = [result for result in results if result.bench == bench]
    typical = next((result for result in runs if result.corner == plots.TYPICAL), None)
    if typical is None:
        raise plots.PlotError(f"{bench}: no run at {plots.TYPICAL}")
    other = worst([result for result in runs if result is not typical])
    if other is None:
        return [(typical, "")]
    note = " (largest recovery after 0.6 V)" if other is worst(runs) else f" (largest besides {plots.TYPICAL})"
    return [(typical, ""), (other, note)]


# TABLE

def recovery_text(value):
    text = f"{value:+.3f}"
    return f"**{text}**" if abs(value) > RECOVERY_LIMIT else text


def table(results, bench, shown):
    lines = ["| Corner | Bench | Code | Lock (us) | Recovery 1.0 V (%) | Recovery 0.6 V (%) "
             "| Overshoot 1.0 V (%) | Overshoot 0.6 V (%) |",
             "|---|---|---|---|---|---|---|---|"]
    order = plots.ordered({result.corner for result in results})
    for result in sorted(results, key=lambda result: (order.index(result.corner), result.bench)):
        figures = result.figures
        lines.append(f"| {result.corner} | {result.bench} | {figures['code']:.0f} | {figures['lock_us']:.1f} "
                     f"| {recovery_text(figures['recovery_1v0_pct'])} | {recovery_text(figures['recovery_0v6_pct'])} "
                     f"| {figures['overshoot_1v0_pct']:+.2f} | {figures['overshoot_0v6_pct']:+.2f} |")
    lines += ["", "Recovery is the output's worst point 20 to 25 us after the supply is back above 1.7 V, against its "
              "mean over the 5 us before the dip. Overshoot is its peak in the 20 us before that window. "
              f"Bold figures lie outside +-{RECOVERY_LIMIT:g} %."]
    found = worst([result for result in results if result.bench == bench])
    lines += ["", f"Largest recovery after the 0.6 V dip in {bench}: {found.figures['recovery_0v6_pct']:+.4g} % at {found.corner} "
              f"(code {found.figures['code']:.0f}). Drawn: {', '.join(shown)}."]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_dip(path):
    """Time in us, supply and output current in uA from a dip bench's raw file."""
    path = plots.need_file(path, "waveforms of the dip bench")
    try:
        found = rawfile.read(path)
        plot = next((plot for plot in found if plot.name.lower().startswith("transient")), None)
        if plot is None:
            raise plots.PlotError(f"{path}: no transient plot (it has {', '.join(plot.name for plot in found)})")
        current = "i(iout)" if plot.has("i(iout)") else "iout"
        vectors = {name: plots.finite(path, name, plot.vector(name)) for name in ("time", "v(vdd)", current)}
    except rawfile.RawError as error:
        raise plots.PlotError(str(error)) from None
    return {"time_us": [t * 1e6 for t in vectors["time"]], "vdd": vectors["v(vdd)"],
            "iout_ua": [i * 1e6 for i in vectors[current]]}


def dips(path, time_us, vdd):
    """(fall, back) in us of each dip after START_US, where the supply leaves and regains 1.7 V (1 mV under its
    level at START_US, for corners that run at 1.7 V)."""
    start = next((index for index, t in enumerate(time_us) if t >= START_US), None)
    if start is None:
        raise plots.PlotError(f"{path}: ends at {time_us[-1]:.1f} us, before {START_US:g} us")
    level = min(BACK_V, vdd[start] - 1e-3)
    found, fall = [], None
    for index in range(start + 1, len(time_us)):
        before, now = vdd[index - 1], vdd[index]
        at = time_us[index - 1] + (level - before) / (now - before) * (time_us[index] - time_us[index - 1]) \
            if now != before else time_us[index]
        if fall is None and before >= level > now:
            fall = at
        elif fall is not None and before < level <= now:
            found.append((fall, at))
            fall = None
    if fall is not None or len(found) != len(DIPS):
        raise plots.PlotError(f"{path}: {len(found)} whole dips below {level:.3f} V after {START_US:g} us"
                              f"{' and one that does not return' if fall is not None else ''}, not {len(DIPS)}")
    return found


# PLOT

def draw_column(axes, result, waves, dip_times, befores, title):
    import matplotlib.ticker as ticker
    full, zoom, supply = axes
    time_us = waves["time_us"]
    shown = [index for index, t in enumerate(time_us) if t >= START_US]
    t = [time_us[index] for index in shown]
    iout = [waves["iout_ua"][index] for index in shown]
    full.plot(t, iout, color="C0", linewidth=1)
    zoom.plot(t, iout, color="C0", linewidth=1)
    supply.plot(t, [waves["vdd"][index] for index in shown], color="C1", linewidth=1)
    supply.axhline(BACK_V, color="0.6", linestyle=":", linewidth=1)

    # 1 % bands
    for number, ((_, back), before) in enumerate(zip(dip_times, befores)):
        end = dip_times[number + 1][0] if number + 1 < len(dip_times) else t[-1]
        low, high = before * (1 - RECOVERY_LIMIT / 100), before * (1 + RECOVERY_LIMIT / 100)
        for ax in (full, zoom):
            ax.fill_between([back + SETTLE_US, end], low, high, color="C2", alpha=0.3, linewidth=0,
                            label=f"+-{RECOVERY_LIMIT:g} %, {SETTLE_US:g} us after vdd is back above {BACK_V:g} V" if number == 0 else None)
        supply.axvline(back + SETTLE_US, color="C2", linewidth=0.8)

    # The step when the output is enabled at the lock swings several uA for a few ns, so the scale is taken
    # from 1 us after the lock and that step runs off the axis.
    lock = result.figures["lock_us"]
    full.axvline(lock, color="0.6", linestyle="--", linewidth=0.8)
    full.text(lock, 0.97, " lock", transform=full.get_xaxis_transform(), fontsize=7, color="0.4", va="top")
    settled = [i for time, i in zip(t, iout) if time >= lock + 1]
    span = max(settled) - min(settled)
    full.set_ylim(min(settled) - 0.08 * span, max(settled) + 0.12 * span)
    middle = sum(befores) / len(befores)
    zoom.set_ylim(middle * 0.97, middle * 1.03)
    full.set_title(title, fontsize=8)
    full.set_ylabel("iout (uA)")
    zoom.set_ylabel("iout, +-3 % (uA)")
    supply.set(ylabel="vdd (V)", xlabel="Time (us)", xlim=(START_US, t[-1]))
    supply.xaxis.set_major_locator(ticker.MultipleLocator(20))
    for ax in axes:
        ax.grid(True, alpha=0.3)
    full.legend(fontsize=7, loc="lower left")


def plot(shown, bench, out, footnote):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    height = 6.6
    fig, grid = plt.subplots(3, len(shown), figsize=(10, height), sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": (2, 2, 1.2)})
    fig.subplots_adjust(left=0.07, right=0.98, top=1 - 0.75 / height, hspace=0.12, wspace=0.18)
    for index, (result, waves, dip_times, befores, title) in enumerate(shown):
        draw_column([row[index] for row in grid], result, waves, dip_times, befores, title)
    fig.suptitle(f"Output through supply dips to 1.0 V and 0.6 V after the calibration ({bench} bench)", fontsize=10)
    return plots.save(fig, out, footnote)


def column(result, note):
    waves = read_dip(result.folder / RAW)
    dip_times = dips(result.folder / RAW, waves["time_us"], waves["vdd"])
    befores = [plots.figure(result.folder / log_name(result.bench), name) * 1e6 for name in BEFORE]
    figures = result.figures
    title = (f"{result.corner}{note}, code {figures['code']:.0f}\nrecovery {figures['recovery_1v0_pct']:+.3f} % "
             f"after 1.0 V, {figures['recovery_0v6_pct']:+.3f} % after 0.6 V")
    return result, waves, dip_times, befores, title


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the dip benches and doc/plot_dip.png from one run of signoff sim")
    parser.add_argument("run", help="the folder that signoff sim left (its --out)")
    parser.add_argument("--corners", default=",".join(plots.ORDER), help="corners that every bench must hold, with commas")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), help=f"benches in the table (default: {' '.join(BENCHES)})")
    parser.add_argument("--bench", default=BENCHES[0], help=f"the bench drawn (default: {BENCHES[0]})")
    parser.add_argument("--png", default=str(plots.ROOT / "doc" / "plot_dip.png"), help="the plot (default: doc/)")
    parser.add_argument("--command", help="the signoff command of a run that has no dip_run.txt")
    args = parser.parse_args(argv)
    try:
        run = Path(args.run)
        record = plots.run_record(run, RECORD, args.command, "dip")
        corners = [corner for corner in args.corners.split(",") if corner]
        if plots.TYPICAL not in corners:
            raise plots.PlotError(f"--corners {args.corners!r}: the plot needs {plots.TYPICAL}")
        if args.bench not in args.benches:
            raise plots.PlotError(f"--bench {args.bench}: not among --benches {' '.join(args.benches)}")
        results = collect(run, args.benches, corners)

        columns = [column(result, note) for result, note in drawn(results, args.bench)]
        text = table(results, args.bench, [result.corner for result, *_ in columns])
        (run / TABLE).write_text(text)
        print(text, end="")
        print(run / TABLE)
        note = plots.footnote_text(record["command"], [result.corner for result, *_ in columns], record["commit"])
        size = plot(columns, args.bench, Path(args.png), note)
        print(f"{args.png}: {size / 1000:.1f} kB")
    except plots.PlotError as error:
        print(f"dip_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
