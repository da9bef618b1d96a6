import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ("tc", "line", "startup", "loops", "noise", "psrr", "range")
TYPICAL = "tt"  # the start-up and the loops are drawn at the typical corner alone
ORDER = ("tt", "ss_cold", "ff_hot", "ss_lowrc", "ff_highrc", "fs_cold", "fs_hot")
RECORD = "plots_run.txt"
MAX_BYTES = 100_000
REFERENCE_UA = 2.0
BITS = (("v(trim5)", 32), ("v(trim4)", 16), ("v(trim3)", 8), ("v(trim2)", 4), ("v(trim1)", 2), ("v(trim0)", 1))


class PlotError(Exception):
    pass


# THE RUN

def tree_commit(root=ROOT):
    """Short hash of HEAD, with +changes when the tree differs from it (the plots themselves aside)."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise PlotError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", ".", ":(exclude)doc/plot_*.png", ":(exclude)doc/model_*.png")
    return commit + ("+changes" if changed else "")


def read_record(path):
    """command and commit from a run's plots_run.txt, lines of 'key = value'."""
    record = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        if not equals:
            raise PlotError(f"{path}:{number}: not 'key = value': {line!r}")
        record[key.strip()] = value.strip()
    for key in ("command", "commit"):
        if not record.get(key):
            raise PlotError(f"{path}: no {key} = ...")
    return record


def run_record(run, record, command, target):
    """The command and commit of a run folder: its record, or the command given with the tree's commit."""
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder (make {target})")
    if (run / record).is_file():
        return read_record(run / record)
    if command:
        return {"command": command, "commit": tree_commit()}
    raise PlotError(f"{run / record}: missing; for a run not made by make {target}, give --command 'signoff sim ...'")


def corner_folders(run, bench):
    """Each corner's folder of a bench in the run, by corner name."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing: the run has no {bench} bench")
    found = {path.name: path for path in folder.iterdir() if path.is_dir()}
    if not found:
        raise PlotError(f"{folder}: no corner folder in it")
    return found


def ordered(corners):
    return sorted(corners, key=lambda corner: (ORDER.index(corner) if corner in ORDER else len(ORDER), corner))


def pick_corners(run, bench, wanted):
    """The folders of the wanted corners (every corner of the run when none are named); a missing one fails."""
    found = corner_folders(run, bench)
    corners = wanted or ordered(found)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{Path(run) / 'spec' / bench}: no run at {', '.join(missing)} (it has {', '.join(ordered(found))})")
    return [(corner, found[corner]) for corner in corners]


def need_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path}: missing or empty ({what})")
    return path


def figure(path, name):
    """A figure that the run printed as 'name = number' in a log, the last one if printed twice."""
    text = need_file(path, f"the log that prints {name}").read_text(errors="replace")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise PlotError(f"{path}: no figure {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {found[-1]}")
    return value


def finite(path, name, values, least=2):
    if len(values) < least:
        raise PlotError(f"{path}: {name} has {len(values)} points, need at least {least}")
    bad = [value for value in values if not math.isfinite(value)]
    if bad:
        raise PlotError(f"{path}: {name} holds {len(bad)} values that are not finite")
    return values


# DATA FILES

def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = need_file(path, "wrdata output of the bench")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no vector {', '.join(missing)} (it has {', '.join(header)})")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} columns, the header names {len(header)}")
        try:
            for name, word in zip(header, words):
                columns[name].append(float(word))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    return {name: finite(path, name, columns[name]) for name in names}


def read_curve(path, names):
    """A curve that a bench wrote (benches/trim_sweep.py, benches/psrr.sp): its comment, then named columns."""
    path = need_file(path, "curve written by the bench")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PlotError(f"{path}: no comment line first")
    rows = list(csv.DictReader(lines[1:]))
    missing = [name for name in names if not rows or name not in rows[0]]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        columns = {name: [float(row[name]) for row in rows] for name in names}
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value that is not a number") from None
    return lines[0][1:].strip(), {name: finite(path, name, columns[name]) for name in names}


def code_from_bits(supply, bits):
    """The trim code at each point, each bit high above half the supply at that point; NaN (not drawn) while the
    supply is below half its final value, where the bits mean nothing yet."""
    least = supply[-1] / 2
    codes = []
    for index, vdd in enumerate(supply):
        codes.append(sum(weight for values, weight in bits if values[index] > vdd / 2) if vdd >= least else math.nan)
    return codes


def read_waveforms(path):
    """Time in us, supply, code, comparator, cal_done and output current in uA from the cal bench's raw file."""
    path = need_file(path, "raw file of the cal bench")
    try:
        plots = rawfile.read(path)
        plot = next((plot for plot in plots if plot.name.lower().startswith("transient")), None)
        if plot is None:
            raise PlotError(f"{path}: no transient plot (it has {', '.join(plot.name for plot in plots)})")
        current = "i(iout)" if plot.has("i(iout)") else "iout"
        vectors = {name: finite(path, name, plot.vector(name)) for name in
                   ("time", "v(vdd)", "v(cal_done)", "v(xdut.cmp)", current) + tuple(bit for bit, _ in BITS)}
    except rawfile.RawError as error:
        raise PlotError(str(error)) from None
    return {
        "time_us": [t * 1e6 for t in vectors["time"]],
        "vdd": vectors["v(vdd)"],
        "code": code_from_bits(vectors["v(vdd)"], [(vectors[bit], weight) for bit, weight in BITS]),
        "cmp": vectors["v(xdut.cmp)"],
        "cal_done": vectors["v(cal_done)"],
        "iout_ua": [i * 1e6 for i in vectors[current]],
    }


# DRAWING

def footnote_text(command, corners, commit):
    return f"Run: {command}\nCorner{'s' * (len(corners) > 1)}: {', '.join(corners)}. Commit {commit}."


def save(fig, path, footnote):
    """The figure with its footnote as a PNG, which must stay under MAX_BYTES."""
    lines = []
    for paragraph in footnote.splitlines():
        lines += textwrap.wrap(paragraph, 150) or [""]
    height = fig.get_figheight()
    # room for the footnote's lines of 6 pt, then for the x axis's numbers and label
    fig.subplots_adjust(bottom=(0.1 + len(lines) * 6 / 72 * 1.25 + 0.55) / height)
    fig.text(0.01, 0.1 / height, "\n".join(lines), fontsize=6, color="0.3", va="bottom", ha="left")
    # drawn at 100 dpi, then stored with a palette of 128 colours, which keeps line plots at a third of the size
    import io
    import matplotlib.pyplot as plt
    from PIL import Image
    drawn = io.BytesIO()
    fig.savefig(drawn, format="png", dpi=100)
    plt.close(fig)
    drawn.seek(0)
    Image.open(drawn).convert("RGB").quantize(colors=128).save(path, format="PNG", optimize=True)
    size = Path(path).stat().st_size
    if size >= MAX_BYTES:
        Path(path).unlink()
        raise PlotError(f"{path}: {size} bytes, not under {MAX_BYTES}; removed")
    return size


def new_figure(rows=1, height=4.2, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(7.5, height), sharex=sharex, squeeze=False)
    fig.subplots_adjust(left=0.1, right=0.97, top=1 - 0.4 / height, hspace=0.12)
    return fig, [row[0] for row in axes]


def plot_tc(run, corners, out, note):
    fig, (ax,) = new_figure()
    drawn = []
    for corner, folder in pick_corners(run, "tc", corners):
        _, curve = read_curve(folder / "tc_curve.csv", ("temp_c", "iout_a"))
        code, tc = figure(folder / "command.log", "code"), figure(folder / "command.log", "tc_ppm")
        ax.plot(curve["temp_c"], [i * 1e6 for i in curve["iout_a"]], marker=".", markersize=3,
                label=f"{corner}: code {code:.0f}, {tc:.1f} ppm/C")
        drawn.append(corner)
    ax.axhline(REFERENCE_UA, color="0.6", linestyle=":", linewidth=1)
    ax.set(xlabel="Temperature (C)", ylabel="Output current (uA)",
           title="Output current against temperature at the locked code (core extracted)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    return save(fig, out, note(drawn))


def plot_line(run, corners, out, note):
    fig, (ax,) = new_figure()
    drawn = []
    for corner, folder in pick_corners(run, "line", corners):
        about, curve = read_curve(folder / "line_curve.csv", ("vdd_v", "iout_a"))
        temperature = re.search(r"(-?[\d.]+) C\b", about)
        if not temperature:
            raise PlotError(f"{folder / 'line_curve.csv'}: no temperature in its comment {about!r}")
        code, line = figure(folder / "command.log", "code"), figure(folder / "command.log", "reg_pct_per_v")
        ax.plot(curve["vdd_v"], [i * 1e6 for i in curve["iout_a"]], marker=".", markersize=4,
                label=f"{corner}, {float(temperature.group(1)):g} C: code {code:.0f}, {line:+.3f} %/V")
        drawn.append(corner)
    ax.axhline(REFERENCE_UA, color="0.6", linestyle=":", linewidth=1)
    ax.set(xlabel="Supply (V)", ylabel="Output current (uA)",
           title="Output current against supply at the locked code (core extracted)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    return save(fig, out, note(drawn))


def plot_startup(run, corners, out, note):
    (corner, folder), = pick_corners(run, "cal", [TYPICAL])
    waves = read_waveforms(folder / "jacur_cal.raw")
    lock_us, code = figure(folder / "run.log", "lock_us"), figure(folder / "run.log", "code")
    fig, axes = new_figure(rows=4, height=6.8)
    t = waves["time_us"]
    axes[0].plot(t, waves["vdd"], label="vdd")
    axes[0].plot(t, waves["cal_done"], linestyle="--", label="cal_done")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].step(t, waves["code"], where="post", color="C2")
    axes[1].set(ylabel="Code", ylim=(-2, 65), yticks=(0, 16, 32, 48, 63))
    axes[2].plot(t, waves["cmp"], color="C3")
    axes[2].set_ylabel("Comparator (V)")
    axes[3].plot(t, waves["iout_ua"], color="C4")
    axes[3].axhline(REFERENCE_UA, color="0.6", linestyle=":", linewidth=1)
    axes[3].set(ylabel="iout (uA)", xlabel="Time (us)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    axes[0].set_title(f"Supply ramp, start-up and trim search at {corner}: code {code:.0f} locked at {lock_us:.1f} us")
    return save(fig, out, note([corner]))


def plot_loops(run, corners, out, note):
    (corner, folder), = pick_corners(run, "stb", [TYPICAL])
    data = read_wrdata(folder / "loops.txt", ("frequency", "gain1", "phase1", "gain2", "phase2"))
    fig, (gain, phase) = new_figure(rows=2, height=5.4)
    for loop in (1, 2):
        margin = figure(folder / "run.log", f"pm{loop}_deg")
        unity = figure(folder / "run.log", f"unity{loop}_khz")
        label = f"loop {loop}: {margin:.1f} deg at {unity:.1f} kHz"
        gain.semilogx(data["frequency"], data[f"gain{loop}"], label=label)
        phase.semilogx(data["frequency"], data[f"phase{loop}"], label=label)
    gain.axhline(0, color="0.6", linewidth=1)
    phase.axhline(-180, color="0.6", linewidth=1)
    gain.set(ylabel="Loop gain (dB)", title=f"Both op-amp loops at {corner}, broken by Tian's method (core extracted)")
    phase.set(ylabel="Phase (deg)", xlabel="Frequency (Hz)")
    for ax in (gain, phase):
        ax.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7)
    return save(fig, out, note([corner]))


def plot_noise(run, corners, out, note):
    fig, (ax,) = new_figure()
    drawn = []
    for corner, folder in pick_corners(run, "noise", corners):
        data = read_wrdata(folder / "noise.txt", ("frequency", "in_density"))
        total = figure(folder / "run.log", "in_rms_pa")
        if min(data["in_density"]) <= 0:
            raise PlotError(f"{folder / 'noise.txt'}: a density that is not positive")
        ax.loglog(data["frequency"], [d * 1e12 for d in data["in_density"]],
                  label=f"{corner}: {total:.0f} pA rms, 0.1 Hz to 10 kHz")
        drawn.append(corner)
    ax.set(xlabel="Frequency (Hz)", ylabel="Output noise current (pA/sqrt(Hz))",
           title="Output noise current density: an estimate (small-signal .noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    return save(fig, out, note(drawn) + "\nEstimate: ngspice has no periodic noise, so the clocked comparator and the SAR "
                "are left out; the core and the trim array at their operating point, the code held at mid code (32).")


def plot_psrr(run, corners, out, note):
    curves = []
    for corner, folder in pick_corners(run, "psrr", corners):
        _, curve = read_curve(folder / "psrr_curve.csv", ("frequency_hz", "psrr_db"))
        curves.append((corner, curve, figure(folder / "run.log", "psrr_weighted_db")))
    fig, (ax,) = new_figure()
    for corner, curve, weighted in curves:
        ax.semilogx(curve["frequency_hz"], curve["psrr_db"], label=f"{corner}: {weighted:.1f} dB through the window")
    ax.set(xlabel="Frequency (Hz)", ylabel="Output change per volt of supply (dB re output)",
           title="Supply rejection of the output current: an estimate (small-signal .ac)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    return save(fig, out, note([corner for corner, _, _ in curves]) + "\nEstimate: .ac at the operating point, code held at "
                "mid code (32), output steered to its load; 0 dB is a change of the whole output per volt of supply. The "
                "legend gives the largest product with the one-period decision window's response from 10 kHz to 3 MHz.")


def plot_range(run, corners, out, note):
    """The output through the cal bench's range change both ways (act rises at 150 us and falls at 175 us)."""
    fig, axes = new_figure(rows=2, height=6.0, sharex=False)
    drawn = []
    for corner, folder in pick_corners(run, "cal", corners):
        waves = read_waveforms(folder / "jacur_cal.raw")
        for ax, (start, stop) in zip(axes, ((148.0, 172.0), (173.0, 185.0))):
            points = [(t, i) for t, i in zip(waves["time_us"], waves["iout_ua"]) if start <= t <= stop]
            ax.plot([t for t, _ in points], [i for _, i in points], linewidth=1, label=corner)
        drawn.append(corner)
    if not drawn:
        raise PlotError(f"{run}: no cal runs")
    axes[0].axvline(150.0, color="0.6", linestyle=":", linewidth=1)
    axes[0].set(ylabel="iout (uA)", title="Output through a range change: act rises at 150 us, falls at 175 us")
    axes[1].axvline(175.0, color="0.6", linestyle=":", linewidth=1)
    axes[1].set(ylabel="iout (uA)", xlabel="Time (us)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    return save(fig, out, note(drawn))


DRAW = {"tc": plot_tc, "line": plot_line, "startup": plot_startup, "loops": plot_loops, "noise": plot_noise,
        "psrr": plot_psrr, "range": plot_range}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from one run of signoff sim, as small PNGs in doc/")
    parser.add_argument("run", nargs="?", help="the folder that signoff sim left (its --out)")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)} (default: all)")
    parser.add_argument("--corners", default="", help="corners that tc, line and noise must hold (default: those run)")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNGs (default: doc/)")
    parser.add_argument("--command", help="the signoff command of a run that has no plots_run.txt")
    parser.add_argument("--tree-commit", action="store_true", help="print the tree's commit as the footnotes give it")
    args = parser.parse_args(argv)
    try:
        if args.tree_commit:
            print(tree_commit())
            return 0
        if not args.run:
            parser.error("give the run folder")
        run = Path(args.run)
        if not run.is_dir():
            raise PlotError(f"{run}: no such run folder (make plots, or signoff sim ... --out {run})")
        if (run / RECORD).is_file():
            record = read_record(run / RECORD)
            if args.command and args.command != record["command"]:
                raise PlotError(f"{run / RECORD} names another command: {record['command']}")
        elif args.command:
            record = {"command": args.command, "commit": tree_commit()}
        else:
            raise PlotError(f"{run / RECORD}: missing; for a run not made by make plots, give --command 'signoff sim ...'")
        only = [name for name in args.only.split(",") if name]
        unknown = [name for name in only if name not in PLOTS]
        if unknown or not only:
            raise PlotError(f"--only {args.only!r}: use some of {', '.join(PLOTS)}")
        corners = [corner for corner in args.corners.split(",") if corner]
        doc = Path(args.doc)
        if not doc.is_dir():
            raise PlotError(f"{doc}: no such folder")

        def note(drawn):
            return footnote_text(record["command"], drawn, record["commit"])

        for name in only:
            out = doc / f"plot_{name}.png"
            size = DRAW[name](run, corners, out, note)
            print(f"{out}: {size / 1000:.1f} kB")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
