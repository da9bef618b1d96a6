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
EQ_RELEASE = 5e-6  # eq falls in the rig's transients (teq), s
DECISION = 10e-6  # eq low to the comparator's sample, a whole 100 kHz period, s
TRIP_MAX_STEP = 250e-9  # largest step of the trip transients, which the 20 ns print step capped before, s
TC_SWEEP = (-40, 125, 5)  # C, as jacur_model_run.sv steps it
# The cubics of the cores and the weights are fitted on a grid that falls between the comparison's points,
# so the comparison tests them where they were not fitted. The fit reaches to 2.5 C of either end.
FIT_SWEEP = (-37.5, 122.5, 10)  # C
WEIGHTS = ("g_base", "g_leg0", "g_leg1", "g_leg2", "g_leg3", "g_leg4", "g_leg5", "g_half", "path")
DRIFTS = ("g_base", "g_legs", "g_half", "path")  # the binary legs share one drift
RANGE_CODE = 63  # code of the range ratio's drift sweep, beside the output's own sweep there
PARAMETERS = ("t0_c", "ia0", "ia1", "ia2", "ia3", "ib0", "ib1", "ib2", "ib3", *WEIGHTS, "ref_loss",
              "cmp_offset") + tuple(f"{name}_t{power}" for name in DRIFTS for power in (1, 2, 3)) + (
              "ratio", "ratio_t1", "ratio_t2", "ratio_t3")
ACTIVE_REFERENCE = 10 * trim_sweep.REFERENCE  # the cal deck's target in the active range, A
TRIP = re.compile(r"^trip (\S+) (\S+) (\S+)$", re.M)
RESULT = re.compile(r"^result set=0 code=(\d+) sat=([01]) lock_us=(\S+)$", re.M)
CALIBRATED = re.compile(r"^calibrated set=0 iout=(\S+)$", re.M)
ACTIVE = re.compile(r"^active set=0 iout=(\S+)$", re.M)
SWEPT = {"sleep": re.compile(r"^sweep set=0 temp=(\S+) iout=(\S+)$", re.M),
         "active": re.compile(r"^active_sweep set=0 temp=(\S+) iout=(\S+)$", re.M)}
CAL_FIGURES = ("lock_us", "error_pct", "code", "saturated", "active_ua")
CAL_FIGURE = re.compile(rf"^({'|'.join(CAL_FIGURES)}) = (\S+)$", re.M)
INCLUDE = re.compile(r"^\.include\s+\$root/(\S+)$", re.I)
# written into the model bench's cal deck
CAL_INLINED = ("spice/jacur.spice", "benches/cal_rig.spice", "benches/cal_readout.spice")
MISMATCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.M | re.I)


# MEASUREMENTS

def read_point(path, columns):
    """The vectors of the one wrdata row that follows an operating point."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * columns:
        raise ValueError(f"{path}: expected one row of {columns} vectors")
    try:
        return tuple(float(value) for value in rows[0][1::2])
    except ValueError:
        raise ValueError(f"{path}: not a wrdata row: {' '.join(rows[0])}") from None


def check_blocks(legs, outputs):
    if set(legs) != set(LEGS):
        raise ValueError(f"leg currents at codes {sorted(legs)}, expected {list(LEGS)}")
    if not {0, 63} <= set(outputs):
        raise ValueError(f"output currents at codes {sorted(outputs)}, expected 0 and 63 among them")


def shares(currents):
    """Each code's current as a share of the two copies (code to current, copy a, copy b)."""
    return {code: current / (a + b) for code, (current, a, b) in currents.items()}


def output_path(base, legs, outputs):
    """The half unit and the output path's gain, from the legs' total weight and the output's shares at codes 0
    and 63."""
    if legs <= 0 or outputs[0] <= 0:
        raise ValueError("the trim legs carry no current")
    path = (outputs[63] - outputs[0]) / legs
    return outputs[0] / path - base, path


def trim_weights(legs, outputs):
    """Leg weights in output-diode currents: the base, the six binary legs, the half unit and the output path's gain.
    legs: code to (comparator path, copy a, copy b); outputs: code to (output, copy a, copy b)."""
    check_blocks(legs, outputs)
    ratio = shares(legs)
    base = ratio[0]
    weights = [ratio[1 << k] - base for k in range(6)]
    half, path = output_path(base, sum(weights), shares({code: outputs[code] for code in (0, 63)}))
    return base, weights, half, path


def drift_weights(comparator, outputs):
    """The base, all binary legs together, the half unit and the output path, from the comparator path and
    the output at codes 0 and 63 (each code to current, copy a, copy b)."""
    for name, currents in (("comparator path", comparator), ("output", outputs)):
        if set(currents) != {0, 63}:
            raise ValueError(f"{name} currents at codes {sorted(currents)}, expected 0 and 63")
    ratio = shares(comparator)
    legs = ratio[63] - ratio[0]
    half, path = output_path(ratio[0], legs, shares(outputs))
    return dict(g_base=ratio[0], g_legs=legs, g_half=half, path=path)


def weight_values(base, weights, half, path):
    """The weights by their parameter names."""
    if len(weights) != 6:
        raise ValueError(f"{len(weights)} binary legs, expected 6")
    return dict(zip(WEIGHTS, (base, *weights, half, path)))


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
    """Test current, comparator output at its sample and reference pin, at the bisection's two ends."""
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


def comparator_offset(isum, weights, code, test, loss):
    """Offset that puts the model's trip where the timed decision falls: the model's own current at the code
    of the bisection plus the test current there, against the reference less its loss."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside the trim")
    units = weights["g_base"] + sum(weights[f"g_leg{k}"] for k in range(6) if code >> k & 1)
    return isum * units + test - REFERENCE * (1 - loss)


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


def cubic_expansion(temperatures, values, t0, v0):
    """Relative coefficients of V = V0 (1 + c1 dT + c2 dT^2 + c3 dT^3), dT from t0, through the value v0
    measured at t0, and the worst residual over the sweep in %."""
    if v0 <= 0 or min(values, default=0) <= 0:
        raise ValueError("a current or weight to expand is not positive")
    deltas = [t - t0 for t in temperatures]
    c1, c2, c3 = least_squares(deltas, [v / v0 - 1 for v in values], (1, 2, 3))
    fitted = [v0 * (1 + c1 * d + c2 * d * d + c3 * d ** 3) for d in deltas]
    residual = max(abs(f / v - 1) for f, v in zip(fitted, values)) * 100
    return (c1, c2, c3), residual


def weight_drift(temperatures, over_temperature, t0, at_t0):
    """Cubic expansion of each drift weight about t0 through its value there, from the weights at each swept
    temperature: {name: (c1, c2, c3)} and the worst residual in %."""
    if len(over_temperature) != len(temperatures):
        raise ValueError(f"weights at {len(over_temperature)} of {len(temperatures)} temperatures")
    coefficients, worst = {}, 0.0
    for name in DRIFTS:
        series = [values[name] for values in over_temperature]
        coefficients[name], residual = cubic_expansion(temperatures, series, t0, at_t0[name])
        worst = max(worst, residual)
    return coefficients, worst


def sweep_points(sweep):
    """The temperatures of an ngspice dc sweep (first, last, step), rounded to the millidegree."""
    first, last, every = sweep
    return [round(first + k * every, 3) for k in range(round((last - first) / every) + 1)]


def nearby_codes(code):
    """The locked code and one step either side, inside the trim."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside the trim")
    return sorted({min(max(code + step, 0), 63) for step in (-1, 0, 1)})


def compared_temperatures(swept, fitted):
    """The swept temperatures that no fit used. Both ends of the sweep must be among them."""
    used = {round(t, 3) for t in fitted}
    kept = [round(t, 3) for t in swept if round(t, 3) not in used]
    if not kept or min(kept) > min(swept) or max(kept) < max(swept):
        raise ValueError("the fit takes an end of the sweep, so the comparison does not reach it")
    return kept


def tc_error_pct(model, transistors, temperatures):
    """Signed worst of the model's output against the transistors' at every code and temperature compared, in %
    of the transistors'. model and transistors map each code to its sweep, {temperature: current}."""
    if not transistors or not temperatures or set(model) != set(transistors):
        raise ValueError("need the model's and the transistors' sweeps at the same codes")
    errors = []
    for code, swept in transistors.items():
        for t in temperatures:
            key = round(t, 3)
            if key not in swept or key not in model[code]:
                raise ValueError(f"no output at code {code} and {t:g} C")
            if swept[key] <= 0:
                raise ValueError(f"the transistors' output at code {code} and {t:g} C is not positive")
            errors.append((model[code][key] / swept[key] - 1) * 100)
    return signed_worst(errors)


def parameter_text(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return "".join(f"{name} {values[name]:.12e}\n" for name in PARAMETERS)


def read_model_run(text):
    """Locked code, lock time, and the output in the sleep and the active range at that code, of a one-set
    model run."""
    result, calibrated, active = RESULT.search(text), CALIBRATED.search(text), ACTIVE.search(text)
    if not result or not calibrated or not active or "sets = 1" not in text:
        raise ValueError("the model run printed no result for one set")
    return int(result.group(1)), float(result.group(3)), float(calibrated.group(1)), float(active.group(1))


def read_model_sweep(text, kind="sleep"):
    """The output of a one-set model run over TC_SWEEP in the sleep or the active range, {temperature: current}."""
    rows = [(round(float(t), 3), float(i)) for t, i in SWEPT[kind].findall(text)]
    if [t for t, _ in rows] != sweep_points(TC_SWEEP):
        raise ValueError(f"the model's {kind} sweep printed {len(rows)} temperatures, "
                         f"expected {TC_SWEEP[0]} to {TC_SWEEP[1]} C")
    return dict(rows)


def read_transistor_sweep(path):
    """The transistors' output over TC_SWEEP from a wrdata file, {temperature: current}."""
    temperatures, currents = trim_sweep.read_table(path, 1)
    temperatures = [round(t, 3) for t in temperatures]
    if temperatures != sweep_points(TC_SWEEP):
        raise ValueError(f"{path}: {len(temperatures)} temperatures, expected {TC_SWEEP[0]} to {TC_SWEEP[1]} C")
    return dict(zip(temperatures, currents))


def read_cal(text):
    """Code, lock time, calibrated output (A), saturation and the active range's output after the lock (A) of
    the cal deck's printout."""
    found = {}
    for name, value in CAL_FIGURE.findall(text):
        if name in found:
            raise ValueError(f"the cal deck printed {name} twice")
        found[name] = float(value)
    missing = [name for name in CAL_FIGURES if name not in found]
    if missing:
        raise ValueError(f"the cal deck printed no {', '.join(missing)}")
    code = found["code"]
    if code != int(code) or not 0 <= code <= 63:
        raise ValueError(f"the cal deck locked no code: {code}")
    if found["active_ua"] <= 0:
        raise ValueError(f"the cal deck's active output is not positive: {found['active_ua']} uA")
    return (int(code), found["lock_us"], REFERENCE * (1 + found["error_pct"] / 100), bool(found["saturated"]),
            found["active_ua"] * 1e-6)


# SIMULATION

def leg_lines(codes):
    """Operating points of the comparator path at each code, written one file a code."""
    return f"""foreach leg {' '.join(map(str, codes))}
  alter vcode dc = $leg
  op
  wrdata leg_$leg i(vsense_cmp) i(vsense_a) i(vsense_b)
end"""


def output_lines():
    """Operating points of the output at codes 0 and 63, cal low from here on."""
    return """alter vcalmode dc = 0
foreach out 0 63
  alter vcode dc = $out
  op
  wrdata out_$out i(vload) i(vsense_a) i(vsense_b)
end"""


def weights_body():
    return f""".control
{leg_lines(LEGS)}
{output_lines()}
.endc"""


def blocks_body(vdd):
    low, high = TRIP_RANGE
    tc_first, tc_last, tc_every = TC_SWEEP
    first, last, every = FIT_SWEEP
    stop, sample = EQ_RELEASE + DECISION + 0.2e-6, EQ_RELEASE + DECISION
    # Vectors made before the first operating point live in the constants plot, so later ones still see them.
    # wrdata writes nine digits where echo gives six, and its file name takes a variable only at the end.
    return f""".control
let low = {low}
let high = {high}
let middle = 0
let halvings = 0
let near = 0
let level_low = 0
let level_high = 0
let pin_low = 0
let pin_high = 0
let done_low = 0
let done_high = 0
{trim_sweep.trial_lines(vdd)}
{leg_lines((*LEGS, 63))}

* TIMED TRIP AT THE LOCKED CODE
alter vcode dc = $&code
while halvings < {TRIP_STEPS}
  let middle = (low + high) / 2
  alter itest dc = $&middle
  tran 20n {stop:g} 0 {TRIP_MAX_STEP:g}
  meas tran level find v(cmp) at={sample:g}
  meas tran pin find v(iref) at={sample:g}
  if level > {vdd / 2}
    let high = middle
    let level_high = level
    let pin_high = pin
    let done_high = 1
  else
    let low = middle
    let level_low = level
    let pin_low = pin
    let done_low = 1
  end
  let halvings = halvings + 1
end

* ENDS OF THE BRACKET
* each end was simulated by a halving unless it is still an end of TRIP_RANGE
if done_low < 0.5
  alter itest dc = $&low
  tran 20n {stop:g} 0 {TRIP_MAX_STEP:g}
  meas tran level_low find v(cmp) at={sample:g}
  meas tran pin_low find v(iref) at={sample:g}
end
if done_high < 0.5
  alter itest dc = $&high
  tran 20n {stop:g} 0 {TRIP_MAX_STEP:g}
  meas tran level_high find v(cmp) at={sample:g}
  meas tran pin_high find v(iref) at={sample:g}
end
echo "trip $&low $&level_low $&pin_low"
echo "trip $&high $&level_high $&pin_high"
alter itest dc = 0

* WEIGHTS AND CORES OVER TEMPERATURE
foreach leg 0 63
  alter vcode dc = $leg
  dc temp {first} {last} {every}
  wrdata drift_leg_$leg i(vsense_cmp) i(vsense_a) i(vsense_b)
end
{output_lines()}
foreach out 0 63
  alter vcode dc = $out
  dc temp {first} {last} {every}
  wrdata drift_out_$out i(vload) i(vsense_a) i(vsense_b)
end

* OUTPUT NEAR THE LOCKED CODE OVER TEMPERATURE
foreach step -1 0 1
  let near = code + $step
  if near >= 0
    if near <= 63
      alter vcode dc = $&near
      dc temp {tc_first} {tc_last} {tc_every}
      wrdata sweep_$&near i(vload)
    end
  end
end

* ACTIVE RANGE
* the ratio at the search's code, the output near it over temperature, and the ratio's drift at RANGE_CODE,
* where the output's own sweep on the fit's grid gives the sleep range
alter vcode dc = $&code
op
wrdata range_sleep i(vload)
alter vactmode dc = 1
op
wrdata range_active i(vload)
foreach step -1 0 1
  let near = code + $step
  if near >= 0
    if near <= 63
      alter vcode dc = $&near
      dc temp {tc_first} {tc_last} {tc_every}
      wrdata active_sweep_$&near i(vload)
    end
  end
end
alter vcode dc = {RANGE_CODE}
op
wrdata range_active_{RANGE_CODE} i(vload)
dc temp {first} {last} {every}
wrdata drift_active_{RANGE_CODE} i(vload)
.endc"""


def cal_body(root):
    """The cal deck's own text, less its title and its end, with the top level and the calibration rig written
    in and without the cells that the netlist brings. $ROOT is replaced here, as signoff does for a deck."""
    lines = (root / "benches/cal.sp").read_text().splitlines()[1:]
    if not lines or lines[-1].strip().lower() != ".end":
        raise RuntimeError("benches/cal.sp does not end with .end")
    kept, inlined = [], []
    for line in lines[:-1]:
        included = INCLUDE.match(line.strip())
        if included and included[1] in CAL_INLINED:
            kept.append((root / included[1]).read_text())
            inlined.append(included[1])
        elif not (included and included[1].startswith("build/")):
            kept.append(line)
    for path in CAL_INLINED:
        if inlined.count(path) != 1:
            raise RuntimeError(f"benches/cal.sp does not include {path} once")
    return "\n".join(kept).replace("$ROOT", str(root))


def read_weights(folder, codes=(*LEGS, 63)):
    """The comparator path at each code and the output at codes 0 and 63, at t0: code to (current, copy a,
    copy b)."""
    legs = {leg: read_point(folder / f"leg_{leg}", 3) for leg in codes}
    outputs = {out: read_point(folder / f"out_{out}", 3) for out in (0, 63)}
    return legs, outputs


def read_blocks(folder):
    """Leg currents at t0 (codes LEGS and 63), outputs at codes 0 and 63, and over FIT_SWEEP the drift weights
    and both cores' currents."""
    legs, outputs = read_weights(folder)
    sweeps = {(kind, end): trim_sweep.read_table(folder / f"drift_{kind}_{end}", 3)
              for kind in ("leg", "out") for end in (0, 63)}
    temperatures = [round(t, 3) for t in sweeps["leg", 0][0]]
    if any([round(t, 3) for t in sweep[0]] != temperatures for sweep in sweeps.values()):
        raise ValueError("the weight sweeps do not share their temperatures")
    if temperatures != sweep_points(FIT_SWEEP):
        raise ValueError(f"the weight sweeps have {len(temperatures)} temperatures, expected {FIT_SWEEP}")
    over_temperature = []
    for k in range(len(temperatures)):
        at = {key: tuple(column[k] for column in sweep[1:]) for key, sweep in sweeps.items()}
        over_temperature.append(drift_weights({end: at["leg", end] for end in (0, 63)},
                                              {end: at["out", end] for end in (0, 63)}))
    # the cores' copies do not depend on the code or on cal, and are read from the output's sweep at code 0
    cores = sweeps["out", 0][2:]
    return legs, outputs, temperatures, over_temperature, cores


def range_ratio(sleep, active):
    """Active against sleep output at one code."""
    if sleep <= 0 or active <= 0:
        raise ValueError("an output of the range cell is not positive")
    return active / sleep


def read_range(folder, temperatures):
    """The range ratio at the search's code at t0, at RANGE_CODE at t0, and at RANGE_CODE over the fit's
    temperatures, against the output's own sweep there."""
    (sleep,), (active,) = read_point(folder / "range_sleep", 1), read_point(folder / "range_active", 1)
    (active_end,) = read_point(folder / f"range_active_{RANGE_CODE}", 1)
    (sleep_end, _, _) = read_point(folder / f"out_{RANGE_CODE}", 3)
    swept, currents = trim_sweep.read_table(folder / f"drift_active_{RANGE_CODE}", 1)
    sleep_swept = trim_sweep.read_table(folder / f"drift_out_{RANGE_CODE}", 3)
    if [round(t, 3) for t in swept] != temperatures or [round(t, 3) for t in sleep_swept[0]] != temperatures:
        raise ValueError(f"the range sweep at code {RANGE_CODE} is not on the weights' temperatures")
    series = [range_ratio(s, a) for s, a in zip(sleep_swept[1], currents)]
    return range_ratio(sleep, active), range_ratio(sleep_end, active_end), series


def simulate_model(folder, root, temp, plusargs=(), timeout=120, log="model.log"):
    """Builds the model's run harness in Icarus and runs it on folder/model_params.txt; its output, kept in log."""
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-array", "-s", "jacur_model_run",
         "-o", str(folder / "model.vvp"), str(root / "rtl/jacur_sar.sv"), str(root / "model/jacur_model.sv"),
         str(root / "model/jacur_model_run.sv")],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+params={folder / 'model_params.txt'}",
                           f"+temp={temp:g}", *plusargs], capture_output=True, text=True, timeout=timeout)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model run failed; see {folder / log}")
    return done.stdout


def environment():
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    return root, folder, header, netlist, vdd, temp


def weights_main():
    """The trim's DNL from the leg operating points alone, as the model takes its weights."""
    root, folder, header, netlist, _, _ = environment()
    trim_sweep.simulate(folder, "weights", weights_body(), header, netlist, trim_sweep.rig_text(root))
    legs, outputs = read_weights(folder, LEGS)
    at_t0 = weight_values(*trim_weights(legs, outputs))
    print(f"dnl_lsb = {dnl_lsb(at_t0['g_base'], [at_t0[f'g_leg{k}'] for k in range(6)]):.4f}")


def main():
    root, folder, header, netlist, vdd, temp = environment()
    rig = trim_sweep.rig_text(root)
    if f"rref iref 0 {REF_SHUNT / 1e6:g}meg" not in rig:
        raise RuntimeError("the rig's reference source is not the one that REF_SHUNT describes")
    if f".param teq={EQ_RELEASE * 1e6:g}u" not in rig:
        raise RuntimeError("the rig's eq release is not the one that EQ_RELEASE describes")

    # BLOCKS
    trim_sweep.simulate(folder, "blocks", blocks_body(vdd), header, netlist, rig)
    log = (folder / "blocks.log").read_text()
    trials, _ = trim_sweep.read_search(log)
    code = trim_sweep.sar_code(trials, vdd)
    legs, outputs, fit_temperatures, over_temperature, (core_a, core_b) = read_blocks(folder)
    at_t0 = weight_values(*trim_weights({leg: legs[leg] for leg in LEGS}, outputs))
    ends = drift_weights({end: legs[end] for end in (0, 63)}, {end: outputs[end] for end in (0, 63)})
    drift, weight_residual = weight_drift(fit_temperatures, over_temperature, temp, ends)

    # The expansion passes through the cores' currents at the corner's own temperature, so that the model
    # meets the transistors there exactly: a fit through all the sweep misses by 1e-4, enough to move a
    # trial that the transistors decide by 1e-5.
    ia0, ib0 = legs[0][1], legs[0][2]
    (ia1, ia2, ia3), residual_a = cubic_expansion(fit_temperatures, core_a, temp, ia0)
    (ib1, ib2, ib3), residual_b = cubic_expansion(fit_temperatures, core_b, temp, ib0)

    # The ratio depends on the code through the keep-alive's fixed current (10.0108 at code 30 and 10.0075 at
    # code 63, tt), so it is taken at the search's code. Its drift is taken at RANGE_CODE and applied to it.
    ratio, ratio_end, ratio_series = read_range(folder, fit_temperatures)
    ratio_drift, ratio_residual = cubic_expansion(fit_temperatures, ratio_series, temp, ratio_end)

    currents, levels, pins = read_trip(log)
    test, (pin,) = trip_point(currents, levels, vdd / 2, pins)
    loss = pin / REF_SHUNT / REFERENCE
    offset = comparator_offset(ia0 + ib0, at_t0, code, test, loss)

    values = dict(t0_c=temp, ia0=ia0, ia1=ia1, ia2=ia2, ia3=ia3, ib0=ib0, ib1=ib1, ib2=ib2, ib3=ib3,
                  ref_loss=loss, cmp_offset=offset, ratio=ratio, **at_t0)
    for name, coefficients in (*drift.items(), ("ratio", ratio_drift)):
        values.update({f"{name}_t{power}": c for power, c in zip((1, 2, 3), coefficients)})
    (folder / "model_params.txt").write_text(parameter_text(values))

    # WHOLE CIRCUIT
    # Under mismatch the cal deck, with its other device list, draws another part than the blocks deck
    # for the same seed, so the comparison is made on the nominal corners only.
    whole = not MISMATCH.search(Path(header).read_text())
    if whole:
        trim_sweep.simulate(folder, "cal", cal_body(root), header, netlist, "")
        cal_code, cal_lock_us, cal_current, _, cal_active = read_cal((folder / "cal.log").read_text())
    else:
        print("mismatch sample: the whole circuit draws another part, so error_pct is left out")

    # MODEL
    # The model's sweeps hold the search's code and its neighbours, as the tc bench holds its code, whatever
    # code the model locked.
    codes = nearby_codes(code)
    transistors, model = {"sleep": {}, "active": {}}, {"sleep": {}, "active": {}}
    for near in codes:
        transistors["sleep"][near] = read_transistor_sweep(folder / f"sweep_{near}")
        transistors["active"][near] = read_transistor_sweep(folder / f"active_sweep_{near}")
        text = simulate_model(folder, root, temp, ("+sweep", f"+sweep_code={near}"), log=f"model_{near}.log")
        for kind in model:
            model[kind][near] = read_model_sweep(text, kind)
        if near == code:
            model_code, lock_us, model_current, model_active = read_model_run(text)
    compared = compared_temperatures(sweep_points(TC_SWEEP), fit_temperatures)
    tc_errors = {kind: tc_error_pct(model[kind], transistors[kind], compared) for kind in model}
    tc_locked = [tc_error_pct({code: model[kind][code]}, {code: transistors[kind][code]}, compared) for kind in model]

    print(f"code = {model_code}")
    print(f"search_code = {code}")
    print(f"lock_us = {lock_us:.3f}")
    print(f"calibrated_ua = {model_current * 1e6:.5f}")
    print(f"active_ua = {model_active * 1e6:.4f}")
    print(f"ratio = {ratio:.5f}")
    if whole:
        errors = [(model_current / cal_current - 1) * 100, (model_active / cal_active - 1) * 100]
        print(f"transistor_code = {cal_code}")
        print(f"transistor_lock_us = {cal_lock_us:.3f}")
        print(f"transistor_ua = {cal_current * 1e6:.5f}")
        print(f"transistor_active_ua = {cal_active * 1e6:.4f}")
        print(f"error_pct = {signed_worst(errors):.4f}")
        print(f"error_sleep_pct = {errors[0]:.4f}")
        print(f"error_active_pct = {errors[1]:.4f}")
    print(f"tc_error_pct = {signed_worst(list(tc_errors.values())):.4f}")
    print(f"tc_error_active_pct = {tc_errors['active']:.4f}")
    print(f"tc_error_locked_pct = {signed_worst(tc_locked):.4f}")
    print(f"dnl_lsb = {dnl_lsb(at_t0['g_base'], [at_t0[f'g_leg{k}'] for k in range(6)]):.4f}")
    print(f"offset_pct = {offset / REFERENCE * 100:.4f}")
    print(f"ref_loss_pct = {loss * 100:.4f}")
    print(f"fit_residual_pct = {max(residual_a, residual_b):.4f}")
    print(f"weight_residual_pct = {weight_residual:.4f}")
    print(f"ratio_residual_pct = {ratio_residual:.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["weights"]:
        weights_main()
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: model_bench.py [weights] (run by signoff, with SIGNOFF_DIR and the rest set)")
