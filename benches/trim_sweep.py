import os
import re
import subprocess
import sys
from pathlib import Path

REFERENCE = 2.0e-6  # the reference source's current, A
BITS = (32, 16, 8, 4, 2, 1)
TEMPERATURES = (-40, 125)
ACTIVE_TEMPERATURE_STEP = 15  # C, the active range's tc sweep
SUPPLIES = (1.7, 1.95)
TRIAL = re.compile(r"^trial (\d+) (\S+)$", re.M)
OUTPUT = re.compile(r"^output (\d+) (\S+)$", re.M)
ACTIVE = re.compile(r"^active (\d+) (\S+)$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


# MEASUREMENTS

def sar_code(trials, vdd):
    """The code that a SAR locks, from its six trials in order, each the code tried and the comparator's output in V."""
    if len(trials) != len(BITS):
        raise ValueError(f"need {len(BITS)} trials, got {len(trials)}")
    code = 0
    for (tried, level), bit in zip(trials, BITS):
        if tried != code | bit:
            raise ValueError(f"trial of code {tried} out of order: the SAR tries {code | bit} there")
        if level <= vdd / 2:
            code |= bit
    return code


def read_search(text):
    """The trials and the output currents that the search deck echoes."""
    trials = [(int(code), float(level)) for code, level in TRIAL.findall(text)]
    outputs = {int(code): float(current) for code, current in OUTPUT.findall(text)}
    return trials, outputs


def box_tempco_ppm(temperatures, currents):
    """Box-method tempco over the swept range, in ppm/C."""
    if len(temperatures) != len(currents) or len(currents) < 2:
        raise ValueError("need at least two temperatures, each with a current")
    span = max(temperatures) - min(temperatures)
    mean = sum(currents) / len(currents)
    if span <= 0 or mean <= 0:
        raise ValueError("need a temperature span and a positive current")
    return (max(currents) - min(currents)) / mean / span * 1e6


def line_regulation_pct_per_volt(supplies, currents, nominal):
    """Change of the output between the lowest and highest supply, per volt, as a share of the nominal output."""
    if len(supplies) != len(currents) or len(currents) < 2 or nominal <= 0:
        raise ValueError("need at least two supplies, each with a current, and a positive nominal current")
    low, high = supplies.index(min(supplies)), supplies.index(max(supplies))
    return (currents[high] - currents[low]) / nominal / (supplies[high] - supplies[low]) * 100


def read_table(path, columns):
    """Rows of an ngspice wrdata file of several vectors (each with its scale), as a list per vector, scale first."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a wrdata row: {line!r}") from None
        if len(values) != 2 * columns:
            raise ValueError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def read_columns(path, expected_rows=None):
    """x and y from an ngspice wrdata file of one vector."""
    xs, ys = read_table(path, 1)
    if expected_rows is not None and len(xs) != expected_rows:
        raise ValueError(f"{path}: {len(xs)} rows, expected {expected_rows}")
    return xs, ys


def write_curve(path, about, names, xs, ys):
    """A swept curve as CSV for make plots: a comment line, the column names, then one row a point."""
    if len(xs) != len(ys) or not xs:
        raise ValueError("need one current for each point of the sweep")
    lines = [f"# {about}", ",".join(names)] + [f"{x:.6g},{y:.9g}" for x, y in zip(xs, ys)]
    Path(path).write_text("\n".join(lines) + "\n")


# SIMULATION

def rig_text(root):
    """The rig around the cells that signoff supplies (the drawn core as extracted)."""
    return (root / "benches/trim_rig.spice").read_text().replace("$ROOT", str(root))


def simulate(folder, name, body, header, netlist, rig, timeout=600):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* jacur {name}\n.include {header}\n.include {netlist}\n{rig}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"ngspice failed in {name}; see {folder / (name + '.log')}")


def trial_lines(vdd):
    """Control lines for the SAR's six trials at operating points, leaving the locked code in the vector code."""
    return f"""let code = 0
foreach bit {' '.join(map(str, BITS))}
  let trial = code + $bit
  alter vcode dc = $&trial
  op
  echo "trial $&trial $&v(cmp)"
  if v(cmp) <= {vdd / 2}
    let code = trial
  end
end"""


def read_active(text, code):
    """The active range's output at the locked code that the sweep lines echo."""
    found = [(int(tried), float(current)) for tried, current in ACTIVE.findall(text)]
    if len(found) != 1 or found[0][0] != code:
        raise ValueError(f"expected one active output at code {code}, read {found}")
    return found[0][1]


def sweep_lines(sweep, active_sweep=None, active_output=False):
    """The sweep in the sleep range, then in the active range at the same code (active_sweep, by default the
    same), each written to its own file. With active_output, the active range's output at the corner's own
    condition is echoed before its sweep."""
    lines = [sweep, "wrdata sweep.txt i(vload)", "alter vactmode dc = 1"]
    if active_output:
        lines += ["op", 'echo "active $&code $&i(vload)"']
    return "\n".join(lines + [active_sweep or sweep, "wrdata sweep_active.txt i(vload)"])


def search_body(vdd, sweep=""):
    """The SAR's six trials at operating points, the output at code 32 and at the locked code, then any sweep
    lines at the locked code with cal low, all in one session."""
    return f""".control
{trial_lines(vdd)}
alter vcalmode dc = 0
foreach trial 32 $&code
  alter vcode dc = $trial
  op
  echo "output $trial $&i(vload)"
end
alter vcode dc = $&code
{sweep}
.endc"""


def search(folder, header, netlist, rig, vdd, sweep=""):
    simulate(folder, "search", search_body(vdd, sweep), header, netlist, rig)
    trials, outputs = read_search((folder / "search.log").read_text())
    code = sar_code(trials, vdd)
    if set(outputs) != {32, code}:
        raise RuntimeError(f"search gave outputs at codes {sorted(outputs)}, expected 32 and {code}")
    return code, outputs


def main(mode):
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    active_sweep = None
    if mode == "tc":
        low, high = TEMPERATURES
        sweep = f"dc temp {low} {high} 5"
        # The active range is swept every 15 C: each point costs two gmin-stepped operating points with the range
        # cell, and its box tempco moved by at most 1.2% against the 5 C grid at the corners compared.
        active_sweep = f"dc temp {low} {high} {ACTIVE_TEMPERATURE_STEP}"
    elif mode == "line":
        low, high = SUPPLIES
        sweep = f"dc vsupply {low} {high} 0.05"
    else:
        raise SystemExit(f"trim_sweep: unknown mode {mode!r}, use tc or line")

    code, outputs = search(folder, header, netlist, rig_text(root), vdd,
                           sweep_lines(sweep, active_sweep, mode == "line"))
    print(f"code = {code}")
    print(f"locked_error_pct = {(outputs[code] / REFERENCE - 1) * 100:.4f}")
    print(f"untrimmed_pct = {(outputs[32] / REFERENCE - 1) * 100:.4f}")

    if mode == "tc":
        points = (high - low) // 5 + 1
        temperatures, currents = read_columns(folder / "sweep.txt", points)
        active_points = (high - low) // ACTIVE_TEMPERATURE_STEP + 1
        active_temperatures, active = read_columns(folder / "sweep_active.txt", active_points)
        print(f"tc_ppm = {box_tempco_ppm(temperatures, currents):.3f}")
        print(f"tc_active_ppm = {box_tempco_ppm(active_temperatures, active):.3f}")
        about = f"at the locked code {code}, {vdd:g} V, corner {corner}"
        write_curve(folder / "tc_curve.csv", f"output current {about}", ("temp_c", "iout_a"), temperatures, currents)
        write_curve(folder / "tc_active_curve.csv", f"output current in the active range {about}",
                    ("temp_c", "iout_a"), active_temperatures, active)
    else:
        points = round((high - low) / 0.05) + 1
        supplies, currents = read_columns(folder / "sweep.txt", points)
        active_supplies, active = read_columns(folder / "sweep_active.txt", points)
        nominal = read_active((folder / "search.log").read_text(), code)
        print(f"reg_pct_per_v = {line_regulation_pct_per_volt(supplies, currents, outputs[code]):.4f}")
        print(f"reg_active_pct_per_v = {line_regulation_pct_per_volt(active_supplies, active, nominal):.4f}")
        about = f"at the locked code {code}, {os.environ.get('SIGNOFF_TEMP', '?')} C, corner {corner}"
        write_curve(folder / "line_curve.csv", f"output current {about}", ("vdd_v", "iout_a"), supplies, currents)
        write_curve(folder / "line_active_curve.csv", f"output current in the active range {about}",
                    ("vdd_v", "iout_a"), active_supplies, active)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: trim_sweep.py tc|line")
    main(sys.argv[1])
