import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_sweep  # noqa: E402

REFERENCE = trim_sweep.REFERENCE
REF_SHUNT = 200e6  # the reference source's own resistance in the rig (rref), ohm
LEGS = (0, 1, 2, 4, 8, 16, 32)
TRIP_RANGE = (-4e-9, 24e-9)  # test current at the locked code, ends of the bisection (A)
TRIP_STEPS = 12  # halvings: 7 pA, 4 ppm of the reference
TRIP = re.compile(r"^trip (\S+) (\S+) (\S+) (\S+)$", re.M)
CORE_SWEEP = (-40, 125, 15)  # C
PARAMETERS = ("t0_c", "ia0", "ia1", "ia2", "ia3", "ib0", "ib1", "ib2", "ib3", "g_base",
              "g_leg0", "g_leg1", "g_leg2", "g_leg3", "g_leg4", "g_leg5", "g_half", "path",
              "ref_loss", "cmp_offset")
LEG = re.compile(r"^leg (\d+) (\S+) (\S+) (\S+)$", re.M)
OUTPUT = re.compile(r"^out (\d+) (\S+) (\S+) (\S+)$", re.M)
RESULT = re.compile(r"^result set=0 code=(\d+) sat=([01]) lock_us=(\S+)$", re.M)
CALIBRATED = re.compile(r"^calibrated set=0 iout=(\S+)$", re.M)


# MEASUREMENTS

def read_blocks(text):
    """Leg currents (code: comparator path, copy a, copy b) and output-path currents (code: output, a, b)."""
    legs = {int(c): (float(i), float(a), float(b)) for c, i, a, b in LEG.findall(text)}
    outputs = {int(c): (float(i), float(a), float(b)) for c, i, a, b in OUTPUT.findall(text)}
    if set(legs) != set(LEGS):
        raise ValueError(f"leg currents at codes {sorted(legs)}, expected {list(LEGS)}")
    if not {0, 63} <= set(outputs):
        raise ValueError(f"output currents at codes {sorted(outputs)}, expected 0 and 63 among them")
    return legs, outputs


def trim_weights(legs, outputs):
    """Leg weights in output-diode currents: the base, the six binary legs, the half unit and the output path's gain."""
    ratio = {code: current / (a + b) for code, (current, a, b) in legs.items()}
    base = ratio[0]
    weights = [ratio[1 << k] - base for k in range(6)]
    low = outputs[0][0] / (outputs[0][1] + outputs[0][2])
    high = outputs[63][0] / (outputs[63][1] + outputs[63][2])
    if sum(weights) <= 0 or low <= 0:
        raise ValueError("the trim legs carry no current")
    path = (high - low) / sum(weights)
    half = low / path - base
    return base, weights, half, path


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("nothing to pick a worst from")
    return max(values, key=abs)


def dnl_lsb(base, weights):
    """Worst step of the trim against its mean step, in LSB, signed."""
    levels = [base + sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(64)]
    lsb = (levels[63] - levels[0]) / 63
    if lsb <= 0:
        raise ValueError("the trim does not rise from code 0 to 63")
    steps = [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(63)]
    return signed_worst(steps)


def read_trip(text):
    """Test current, comparator output, reference pin and comparator-path current at the bisection's two ends."""
    rows = [[float(v) for v in row] for row in TRIP.findall(text)]
    if len(rows) != 2:
        raise ValueError(f"{len(rows)} trip lines, expected the bisection's two ends")
    return [list(column) for column in zip(*rows)]


def trip_point(currents, levels, threshold, *others):
    """Test current at which the comparator output first crosses the threshold upwards, and the other swept
    vectors there."""
    if len(currents) < 2 or any(len(v) != len(currents) for v in (levels, *others)):
        raise ValueError("need a swept test current with the comparator output and each other vector at each point")
    for k in range(1, len(currents)):
        if levels[k - 1] <= threshold < levels[k]:
            share = (threshold - levels[k - 1]) / (levels[k] - levels[k - 1])
            at = [v[k - 1] + share * (v[k] - v[k - 1]) for v in (currents, *others)]
            return at[0], at[1:]
    raise ValueError("the comparator output does not cross half the supply in the sweep")


def least_squares(xs, ys, powers):
    """Coefficients of y = sum of c x^p over the given powers, in their order, by least squares."""
    size = len(powers)
    if len(xs) != len(ys) or len(xs) <= size:
        raise ValueError(f"need more than {size} points for a fit of {size} terms")
    matrix = [[sum(x ** (i + j) for x in xs) for j in powers] for i in powers]
    vector = [sum(y * x ** i for x, y in zip(xs, ys)) for i in powers]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
            vector[row] -= factor * vector[col]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(matrix[row][j] * coefficients[j] for j in range(row + 1, size))
        coefficients[row] = (vector[row] - rest) / matrix[row][row]
    return coefficients


def core_expansion(temperatures, currents, t0, i0):
    """Relative coefficients of I = I0 (1 + c1 dT + c2 dT^2 + c3 dT^3), dT from t0, through the current i0
    measured at t0, and the worst residual over the sweep in %."""
    if i0 <= 0 or min(currents, default=0) <= 0:
        raise ValueError("a core's current is not positive")
    deltas = [t - t0 for t in temperatures]
    c1, c2, c3 = least_squares(deltas, [i / i0 - 1 for i in currents], (1, 2, 3))
    fitted = [i0 * (1 + c1 * d + c2 * d * d + c3 * d ** 3) for d in deltas]
    residual = max(abs(f / i - 1) for f, i in zip(fitted, currents)) * 100
    return (c1, c2, c3), residual


def parameter_text(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return "".join(f"{name} {values[name]:.12e}\n" for name in PARAMETERS)


def read_model_run(text):
    """Locked code, lock time and calibrated output of a one-set model run."""
    result, calibrated = RESULT.search(text), CALIBRATED.search(text)
    if not result or not calibrated or "sets = 1" not in text:
        raise ValueError("the model run printed no result for one set")
    return int(result.group(1)), float(result.group(3)), float(calibrated.group(1))


# SIMULATION

def blocks_body(vdd):
    low, high = TRIP_RANGE
    first, last, every = CORE_SWEEP
    # Vectors made before the first operating point live in the constants plot, so later ones still see them.
    return f""".control
let low = {low}
let high = {high}
let middle = 0
let halvings = 0
{trim_sweep.trial_lines(vdd)}
foreach leg {' '.join(map(str, LEGS))}
  alter vcode dc = $leg
  op
  echo "leg $leg $&i(vsense_cmp) $&i(vsense_a) $&i(vsense_b)"
end
alter vcode dc = $&code
while halvings < {TRIP_STEPS}
  let middle = (low + high) / 2
  alter itest dc = $&middle
  op
  if v(cmp) > {vdd / 2}
    let high = middle
  else
    let low = middle
  end
  let halvings = halvings + 1
end
foreach point $&low $&high
  alter itest dc = $point
  op
  echo "trip $point $&v(cmp) $&v(iref) $&i(vsense_cmp)"
end
alterparam calmode=0
reset
foreach out 0 63 $&code
  alter vcode dc = $out
  op
  echo "out $out $&i(vload) $&i(vsense_a) $&i(vsense_b)"
end
dc temp {first} {last} {every}
wrdata cores.txt i(vsense_a) i(vsense_b)
.endc"""


def simulate_model(folder, root, temp, plusargs=(), timeout=120):
    """Builds the model's run harness in Icarus and runs it on folder/model_params.txt; its output, kept in model.log."""
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array", "-s", "jacur_model_run",
         "-o", str(folder / "model.vvp"), str(root / "rtl/jacur_sar.sv"), str(root / "model/jacur_model.sv"),
         str(root / "model/jacur_model_run.sv")],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+params={folder / 'model_params.txt'}",
                           f"+temp={temp:g}", *plusargs], capture_output=True, text=True, timeout=timeout)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model run failed; see {folder / 'model.log'}")
    return done.stdout


def run_model(folder, root, temp):
    return read_model_run(simulate_model(folder, root, temp))


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    rig = trim_sweep.rig_text(root)
    if f"rref iref 0 {REF_SHUNT / 1e6:g}meg" not in rig:
        raise RuntimeError("the rig's reference source is not the one that REF_SHUNT describes")

    # TRANSISTORS
    trim_sweep.simulate(folder, "blocks", blocks_body(vdd), header, netlist, rig)
    log = (folder / "blocks.log").read_text()
    trials, _ = trim_sweep.read_search(log)
    code = trim_sweep.sar_code(trials, vdd)
    legs, outputs = read_blocks(log)
    if code not in outputs:
        raise RuntimeError(f"no output current at the locked code {code}")
    calibrated = outputs[code][0]

    base, weights, half, path = trim_weights(legs, outputs)
    currents, levels, pins, cmp_path = read_trip(log)
    test, (pin, path_current) = trip_point(currents, levels, vdd / 2, pins, cmp_path)
    trip = test + path_current
    loss = pin / REF_SHUNT / REFERENCE
    temperatures, core_a, core_b = trim_sweep.read_table(folder / "cores.txt", 2)
    # The expansion passes through the cores' currents at the corner's own temperature, so that the model
    # meets the transistors there exactly: a fit through all the sweep misses by 1e-4, enough to move a
    # trial that the transistors decide by 1e-5.
    ia0, ib0 = legs[0][1], legs[0][2]
    (ia1, ia2, ia3), residual_a = core_expansion(temperatures, core_a, temp, ia0)
    (ib1, ib2, ib3), residual_b = core_expansion(temperatures, core_b, temp, ib0)

    values = dict(t0_c=temp, ia0=ia0, ia1=ia1, ia2=ia2, ia3=ia3, ib0=ib0, ib1=ib1, ib2=ib2, ib3=ib3,
                  g_base=base, g_half=half, path=path, ref_loss=loss, cmp_offset=trip - REFERENCE * (1 - loss))
    values.update({f"g_leg{k}": weight for k, weight in enumerate(weights)})
    (folder / "model_params.txt").write_text(parameter_text(values))

    # MODEL
    model_code, lock_us, model_current = run_model(folder, root, temp)

    print(f"code = {model_code}")
    print(f"transistor_code = {code}")
    print(f"lock_us = {lock_us:.3f}")
    print(f"calibrated_ua = {model_current * 1e6:.5f}")
    print(f"transistor_ua = {calibrated * 1e6:.5f}")
    print(f"error_pct = {(model_current / calibrated - 1) * 100:.4f}")
    print(f"dnl_lsb = {dnl_lsb(base, weights):.4f}")
    print(f"offset_pct = {values['cmp_offset'] / REFERENCE * 100:.4f}")
    print(f"ref_loss_pct = {loss * 100:.4f}")
    print(f"fit_residual_pct = {max(residual_a, residual_b):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: model_bench.py (run by signoff, with SIGNOFF_DIR and the rest set)")
    main()
