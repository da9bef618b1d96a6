import argparse
import math
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 16  # fixed-seed block simulations a corner
DRAWS = 1000  # model parts a corner
SEED = 7
REFERENCE = model_bench.REFERENCE
ACTIVE_REFERENCE = model_bench.ACTIVE_REFERENCE
SWEEP = (-40, 125, 5)  # C, as jacur_model_run.sv steps it
RESULT = re.compile(r"^result set=(\d+) code=(\d+) sat=([01]) lock_us=(\S+)$", re.M)
CALIBRATED = re.compile(r"^calibrated set=(\d+) iout=(\S+)$", re.M)
SWEPT = re.compile(r"^sweep set=(\d+) temp=(-?\d+) iout=(\S+)$", re.M)
ACTIVE = re.compile(r"^active set=(\d+) iout=(\S+)$", re.M)
ACTIVE_SWEPT = re.compile(r"^active_sweep set=(\d+) temp=(-?\d+) iout=(\S+)$", re.M)
PNG_LIMIT = 100_000  # bytes


# PARAMETER SETS

def read_parameters(path):
    """One parameter set, as the model bench writes it."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in model_bench.PARAMETERS or fields[0] in values:
            raise ValueError(f"{path}:{number}: not a parameter line: {line!r}")
        values[fields[0]] = float(fields[1])
    missing = [name for name in model_bench.PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def corner_sets(run, corner, samples):
    """The nominal set and the mismatch samples' sets of one corner of a model bench run."""
    folder = Path(run) / "spec" / "model"
    nominal = read_parameters(folder / corner / "model_params.txt")
    found = sorted(folder.glob(f"{corner}_sample_*/model_params.txt"))
    if len(found) != samples:
        raise ValueError(f"{folder}: {len(found)} mismatch samples at {corner}, expected {samples}")
    return nominal, [read_parameters(path) for path in found]


def draw_parts(nominal, samples, count, seed):
    """Parts with the samples' spread about the nominal set: nominal + sum of z_k (s_k - mean) / sqrt(n - 1),
    z_k unit normal, so each draw has the samples' covariance, correlations between parameters included."""
    n = len(samples)
    if n < 2:
        raise ValueError("need at least two samples for a spread")
    mean = {name: sum(s[name] for s in samples) / n for name in nominal}
    scale = 1 / math.sqrt(n - 1)
    generator = random.Random(seed)
    parts = []
    for _ in range(count):
        weights = [generator.gauss(0.0, 1.0) * scale for _ in samples]
        parts.append({name: nominal[name] + sum(w * (s[name] - mean[name]) for w, s in zip(weights, samples))
                      for name in nominal})
    return parts


# MODEL RUNS

def read_runs(text, count):
    """Code, saturation flag, and the output at calibration and over the sweep in both ranges, of every set of a
    model run with +sweep."""
    results = {int(s): (int(c), int(f)) for s, c, f, _ in RESULT.findall(text)}
    calibrated = {int(s): float(i) for s, i in CALIBRATED.findall(text)}
    active = {int(s): float(i) for s, i in ACTIVE.findall(text)}
    swept = {"sweep": {}, "active_sweep": {}}
    for name, pattern in (("sweep", SWEPT), ("active_sweep", ACTIVE_SWEPT)):
        for s, t, i in pattern.findall(text):
            swept[name].setdefault(int(s), []).append((int(t), float(i)))
    temperatures = list(range(SWEEP[0], SWEEP[1] + 1, SWEEP[2]))
    sets = set(range(count))
    if f"sets = {count}" not in text or not set(results) == set(calibrated) == set(active) == sets:
        raise ValueError(f"the model run printed results for {len(results)} of {count} sets")
    parts = []
    for s in range(count):
        part = dict(code=results[s][0], sat=results[s][1], calibrated=calibrated[s], active=active[s])
        for name, rows in swept.items():
            rows = rows.get(s, [])
            if [t for t, _ in rows] != temperatures:
                raise ValueError(f"set {s}: the {name} printed {len(rows)} of {len(temperatures)} temperatures")
            part[name] = rows
        parts.append(part)
    return parts


def run_model(sets, folder, temp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text("".join(model_bench.parameter_text(values) for values in sets))
    return read_runs(model_bench.simulate_model(folder, ROOT, temp, ("+sweep",), timeout=1800), len(sets))


# STATISTICS

def summary(values):
    """Mean, sigma (n - 1), least and greatest."""
    if len(values) < 2:
        raise ValueError("need at least two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def histogram(values, low, width, bins):
    """Counts of values in bins of the given width from low; a value outside the bins fails."""
    counts = [0] * bins
    for v in values:
        index = math.floor((v - low) / width)
        if not 0 <= index < bins:
            raise ValueError(f"value {v:g} outside the histogram's {bins} bins from {low:g}")
        counts[index] += 1
    return counts


def text_bars(labels, counts, width=50):
    top = max(counts) or 1
    return [f"{label:>10} {count:6d} {'#' * round(count * width / top)}" for label, count in zip(labels, counts)]


def error_pct(current, reference=REFERENCE):
    return (current / reference - 1) * 100


# REPORT

def range_errors(parts, active=False):
    """Each part's error at calibration, every part's error at every swept temperature, and each part's worst
    |error| over the sweep, in % of 2.0 uA (sleep) or 20 uA (active)."""
    if active:
        reference, at, swept = ACTIVE_REFERENCE, "active", "active_sweep"
    else:
        reference, at, swept = REFERENCE, "calibrated", "sweep"
    at_cal = [error_pct(p[at], reference) for p in parts]
    over_t = [error_pct(i, reference) for p in parts for _, i in p[swept]]
    worst = [max(abs(error_pct(i, reference)) for _, i in p[swept]) for p in parts]
    return at_cal, over_t, worst


def error_bars(over_t):
    low = math.floor(min(over_t) * 4) / 4
    bins = math.floor((max(over_t) - low) * 4) + 1
    return text_bars([f"{low + k / 4:+.2f}" for k in range(bins)], histogram(over_t, low, 0.25, bins))


def corner_report(corner, parts, transistor_parts):
    codes = [p["code"] for p in parts]
    sleep, active = range_errors(parts), range_errors(parts, active=True)
    lines = [f"CORNER {corner}: {len(parts)} model parts"]
    lines.append(f"  {sum(p['sat'] for p in parts)} parts saturated the trim (cal_sat)")
    lines.append(f"  the {len(transistor_parts)} block-simulation samples' own sets lock codes "
                 + " ".join(str(p["code"]) for p in transistor_parts))
    rows = [("locked code", codes)]
    for name, (at_cal, over_t, _) in (("", sleep), ("active ", active)):
        rows += [(f"{name}error at calibration, %", at_cal), (f"{name}error over -40 to 125 C, %", over_t)]
    for name, values in rows:
        mean, sigma, low, high = summary(values)
        lines.append(f"  {name}: mean {mean:.3f}, sigma {sigma:.3f}, mean-3s {mean - 3 * sigma:.3f}, "
                     f"mean+3s {mean + 3 * sigma:.3f}, range {low:.3f} to {high:.3f}")
    for name, (_, _, worst) in (("", sleep), ("active ", active)):
        mean, sigma, low, high = summary(worst)
        lines.append(f"  worst |{name}error| of each part over -40 to 125 C, %: mean {mean:.3f}, sigma {sigma:.3f}, "
                     f"mean+3s {mean + 3 * sigma:.3f}, range {low:.3f} to {high:.3f}")
    first, last = min(codes), max(codes)
    lines.append("  locked code")
    lines += ["  " + row for row in text_bars(range(first, last + 1), histogram(codes, first, 1, last - first + 1))]
    lines.append("  error over -40 to 125 C against 2.0 uA, %, every part at every 5 C")
    lines += ["  " + row for row in error_bars(sleep[1])]
    lines.append("  active error over -40 to 125 C against 20 uA, %, every part at every 5 C")
    lines += ["  " + row for row in error_bars(active[1])]
    return lines


def plot(results, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(results), figsize=(8, 2.6), sharey=True, squeeze=False)
    for axis, (corner, parts) in zip(axes[0], results.items()):
        codes = [p["code"] for p in parts]
        axis.hist(codes, bins=range(min(codes), max(codes) + 2), align="left", color="tab:blue")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("locked code", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("parts", fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(out / "model_codes.png", dpi=90)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.0), sharey=True)
    for axis, active, label in ((axes[0], False, "sleep range, against 2.0 uA"),
                                (axes[1], True, "active range, against 20 uA")):
        for corner, parts in results.items():
            axis.hist(range_errors(parts, active)[1], bins=60, histtype="step", label=corner)
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("output error at -40 to 125 C, %", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("parts x temperatures", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.text(0.01, 0.01, caption + "\ncalibrated at the corner's temperature in the sleep range; the active "
                "range takes the locked code", fontsize=6)
    figure.tight_layout(rect=(0, 0.13, 1, 1))
    figure.savefig(out / "model_error.png", dpi=90)
    pyplot.close(figure)

    for name in ("model_codes.png", "model_error.png"):
        size = (out / name).stat().st_size
        if size > PNG_LIMIT:
            raise RuntimeError(f"{out / name} is {size} bytes, over {PNG_LIMIT}")


def main():
    parser = argparse.ArgumentParser(description="Code and error histograms of the real-number model over mismatch")
    parser.add_argument("run", help="folder of a model bench run with mismatch samples")
    parser.add_argument("--command", required=True, help="the signoff command line that made the run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--work", default="build/model/parts")
    parser.add_argument("--png", help="folder for the PNGs; none written without it")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    results, lines = {}, []
    for index, corner in enumerate(args.corners.split(",")):
        nominal, samples = corner_sets(args.run, corner, args.samples)
        temp = nominal["t0_c"]
        parts = run_model(draw_parts(nominal, samples, args.draws, SEED + index), Path(args.work) / corner, temp)
        direct = run_model(samples, Path(args.work) / f"{corner}_samples", temp)
        results[corner] = parts
        lines += corner_report(corner, parts, direct) + [""]

    caption = (f"model: {args.draws} parts a corner drawn with the spread of {args.samples} fixed-seed block "
               f"simulations, commit {args.commit}\nrun: {args.command}")
    print("\n".join(lines))
    print(caption)
    if args.png:
        plot(results, Path(args.png), caption)
        print(f"plots: {args.png}/model_codes.png {args.png}/model_error.png")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model histograms: {error}")
