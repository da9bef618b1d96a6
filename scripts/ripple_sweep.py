import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots  # noqa: E402

BENCH = "ripple_cal"
RECORD = "ripple_run.txt"
TABLE = "ripple_table.md"
ERROR_LIMIT = 2.0  # ripple_error_cal, %
SHIFT_LIMIT = 0.5  # ripple_shift_cal, %
CLOCK_HZ = 100e3
FIGURES = ("code", "error_pct", "shift_pct")
FOLDER = re.compile(r"^(?P<corner>.+)_ripple_hz_(?P<hz>[^_]+)_ripple_phase_(?P<phase>[^_]+)$")


@dataclass
class Result:
    corner: str
    hz: float
    phase: float
    figures: dict = field(default_factory=dict)  # code, error_pct, shift_pct
    failure: str = None


def key(corner, hz, phase):
    return corner, round(hz, 3), round(phase, 3)


def numbers(text, what):
    """A list given as comma-separated numbers, each once."""
    words = [word.strip() for word in text.split(",") if word.strip()]
    if not words:
        raise plots.PlotError(f"{what}: no value in {text!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise plots.PlotError(f"{what}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise plots.PlotError(f"{what}: {text!r} holds a value that is not finite")
    if len(set(values)) != len(values):
        raise plots.PlotError(f"{what}: {text!r} names a value twice")
    return values


# THE RUN

def failure_reason(text):
    """What a run that printed no figures said last about itself."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for marks in (("ripple_cal:",), ("error", "fatal", "abort", "timestep too small")):
        said = [line for line in lines if any(mark in line.lower() for mark in marks)]
        if said:
            return said[-1]
    return "no figures in run.log"


def read_result(folder, corner, hz, phase):
    """A run's code, quiet error and shift from its run.log; a run without them comes back with its failure."""
    log = Path(folder) / "run.log"
    if not log.is_file() or log.stat().st_size == 0:
        return Result(corner, hz, phase, failure="no run.log")
    text = log.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            return Result(corner, hz, phase, failure=failure_reason(text))
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            return Result(corner, hz, phase, failure=f"{name} = {found[-1]!r} is not a number")
        figures[name] = value
    return Result(corner, hz, phase, figures)


def collect(run, corners, frequencies, phases):
    """Every run of the bench in the run folder, and a failed result for each wanted run that is not there."""
    bench = Path(run) / "spec" / BENCH
    if not bench.is_dir():
        raise plots.PlotError(f"{bench}: missing: the run has no {BENCH} bench")
    results = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        match = FOLDER.match(folder.name)
        if not match:
            raise plots.PlotError(f"{folder}: not a {BENCH} run at one frequency and phase")
        try:
            hz, phase = float(match["hz"]), float(match["phase"])
        except ValueError:
            raise plots.PlotError(f"{folder}: frequency or phase is not a number") from None
        results[key(match["corner"], hz, phase)] = read_result(folder, match["corner"], hz, phase)
    for corner in corners:
        for hz in frequencies:
            for phase in phases:
                results.setdefault(key(corner, hz, phase), Result(corner, hz, phase, failure="not run"))
    return results


def worst(results, name):
    """The result whose figure lies furthest from zero; the first of equals in the order given."""
    found = None
    for result in results:
        if result.failure is None and (found is None or abs(result.figures[name]) > abs(found.figures[name])):
            found = result
    return found


# TABLE

def frequency_text(hz):
    return f"{hz / 1e6:g} MHz" if hz >= 1e6 else f"{hz / 1e3:g} kHz"


def where_text(result):
    return f"{result.corner}, {frequency_text(result.hz)}, {result.phase:g} deg"


def cell(result):
    if result.failure is not None:
        return "failed"
    figures = result.figures
    error, shift = f"{figures['error_pct']:+.2f}", f"{figures['shift_pct']:+.3f}"
    if abs(figures["error_pct"]) > ERROR_LIMIT:
        error = f"**{error}**"
    if abs(figures["shift_pct"]) > SHIFT_LIMIT:
        shift = f"**{shift}**"
    return f"{error} / {shift} ({figures['code']:.0f})"


def columns(results, corners, phases):
    """(corner, phase) of every column: the wanted ones in order, then any other that the run holds."""
    wanted = [(corner, round(phase, 3)) for corner in corners for phase in phases]
    others = sorted({(corner, phase) for corner, _, phase in results} - set(wanted))
    return wanted + others


def table(results, corners, phases):
    heads = columns(results, corners, phases)
    lines = ["| Ripple | " + " | ".join(f"{corner} {phase:g} deg" for corner, phase in heads) + " |",
             "|---" * (len(heads) + 1) + "|"]
    for hz in sorted({hz for _, hz, _ in results}):
        row = [cell(results[(corner, hz, phase)]) if (corner, hz, phase) in results else "not run"
               for corner, phase in heads]
        lines.append(f"| {frequency_text(hz)} | " + " | ".join(row) + " |")
    lines += ["", f"Each cell gives the output's error on the quiet supply against 2.0 uA after the calibration "
              f"under ripple, then the locked output's shift under ripple, both in %, and the locked code. "
              f"Bold figures lie outside +-{ERROR_LIMIT:g} % (error) or +-{SHIFT_LIMIT:g} % (shift)."]
    every = sorted(results.values(), key=lambda result: (result.hz, result.corner, result.phase))
    failed = [result for result in every if result.failure is not None]
    lines += ["", f"Failed runs: {len(failed)} of {len(every)}."]
    lines += [f"- {where_text(result)}: {result.failure}" for result in failed]
    lines.append("")
    for name, what in (("error_pct", "error"), ("shift_pct", "shift")):
        found = worst(every, name)
        if found is not None:
            lines.append(f"Worst {what}: {found.figures[name]:+.4g} % at {where_text(found)} (code {found.figures['code']:.0f}).")
    return "\n".join(lines) + "\n"


# PLOT

def plot(results, corners, phases, out, footnote):
    fig, (ax,) = plots.new_figure(height=4.6)
    styles = ("-", "--", ":", "-.")
    for number, (corner, phase) in enumerate(columns(results, corners, phases)):
        drawn = sorted((result for (each, _, at), result in results.items()
                        if (each, at) == (corner, phase) and result.failure is None), key=lambda result: result.hz)
        if not drawn:
            continue
        phase_index = phases.index(phase) if phase in phases else 0
        ax.semilogx([result.hz / 1e3 for result in drawn], [result.figures["error_pct"] for result in drawn],
                    color=f"C{corners.index(corner) if corner in corners else number}",
                    linestyle=styles[phase_index % len(styles)], marker=".", markersize=4,
                    label=f"{corner}, {phase:g} deg")
    for limit in (-ERROR_LIMIT, ERROR_LIMIT):
        ax.axhline(limit, color="C3", linestyle=":", linewidth=1, label=f"limit +-{ERROR_LIMIT:g} %" if limit > 0 else None)
    ax.axvline(CLOCK_HZ / 1e3, color="0.6", linewidth=0.8)
    ax.text(CLOCK_HZ / 1e3, 0.02, " clock", transform=ax.get_xaxis_transform(), fontsize=7, color="0.4")
    ax.set(xlabel="Ripple frequency (kHz)", ylabel="Error on the quiet supply (%)",
           title="Output after a calibration under 50 mV of supply ripple")
    from matplotlib.ticker import FuncFormatter
    ax.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    ax.grid(True, which="both", alpha=0.3)
    # the traces cross everywhere, so the legend sits to the right of the axes
    fig.subplots_adjust(right=0.8)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    return plots.save(fig, out, footnote)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of the ripple_cal bench swept over frequency")
    parser.add_argument("run", help="the folder that signoff sim left (its --out)")
    parser.add_argument("--corners", required=True, help="corners of the sweep, with commas")
    parser.add_argument("--hz", required=True, help="ripple frequencies of the sweep in Hz, with commas")
    parser.add_argument("--phases", required=True, help="start phases of the sweep in degrees, with commas")
    parser.add_argument("--png", default=str(plots.ROOT / "doc" / "plot_ripple.png"), help="the plot (default: doc/)")
    parser.add_argument("--command", help="the signoff command of a run that has no ripple_run.txt")
    args = parser.parse_args(argv)
    try:
        run = Path(args.run)
        record = plots.run_record(run, RECORD, args.command, "ripple")
        corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise plots.PlotError("--corners: none given")
        frequencies = numbers(args.hz, "--hz")
        phases = [round(phase, 3) for phase in numbers(args.phases, "--phases")]
        results = collect(run, corners, frequencies, phases)
        text = table(results, corners, phases)
        (run / TABLE).write_text(text)
        print(text, end="")
        print(f"{run / TABLE}")
        failed = sum(result.failure is not None for result in results.values())
        note = plots.footnote_text(record["command"], corners, record["commit"])
        if failed:
            note += f"\nFailed runs, not drawn: {failed} of {len(results)}, listed in {run / TABLE}."
        size = plot(results, corners, phases, Path(args.png), note)
        print(f"{args.png}: {size / 1000:.1f} kB")
    except plots.PlotError as error:
        print(f"ripple_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
