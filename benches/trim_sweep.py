import os
import re
import subprocess
import sys
from pathlib import Path

REFERENCE = 2.0e-6  # the reference source's current, A
CODES = 64
TEMPERATURES = (-40, 125)
SUPPLIES = (1.7, 1.95)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


# MEASUREMENTS

def sar_search(output_high):
    """The code that a SAR locks from MSB to LSB, given for each code whether the output exceeds the reference."""
    if len(output_high) != CODES:
        raise ValueError(f"need {CODES} comparator decisions, got {len(output_high)}")
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if not output_high[code | bit]:
            code |= bit
    return code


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


def read_columns(path, expected_rows=None):
    """x and y from an ngspice wrdata file of one vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not a wrdata row: {line!r}") from None
    if not rows or expected_rows is not None and len(rows) != expected_rows:
        raise ValueError(f"{path}: {len(rows)} rows, expected {expected_rows or 'some'}")
    return [row[0] for row in rows], [row[1] for row in rows]


# SIMULATION

def rig_text(root):
    """The rig with the jacur_core subcircuit alone, since signoff supplies its leaf cells."""
    core = (root / "build/spice/jacur_core.spice").read_text()
    block = re.search(r"(?ims)^\.subckt jacur_core\b.*?^\.ends\b", core)
    if not block:
        raise RuntimeError("build/spice/jacur_core.spice has no .subckt jacur_core: run make netlists")
    rig = (root / "benches/trim_rig.spice").read_text().replace("$ROOT", str(root))
    return block[0] + "\n" + rig


def simulate(folder, name, body, header, netlist, rig):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* jacur {name}\n.include {header}\n.include {netlist}\n{rig}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"ngspice failed in {name}; see {folder / (name + '.log')}")


def search(folder, header, netlist, rig, vdd):
    body = f""".control
dc vcode 0 {CODES - 1} 1
wrdata search_cmp.txt v(cmp)
alterparam calmode=0
reset
dc vcode 0 {CODES - 1} 1
wrdata search_out.txt i(vload)
.endc"""
    simulate(folder, "search", body, header, netlist, rig)
    _, decisions = read_columns(folder / "search_cmp.txt", CODES)
    _, outputs = read_columns(folder / "search_out.txt", CODES)
    code = sar_search([level > vdd / 2 for level in decisions])
    return code, outputs


def main(mode):
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rig = rig_text(root)

    code, outputs = search(folder, header, netlist, rig, vdd)
    print(f"code = {code}")
    print(f"locked_error_pct = {(outputs[code] / REFERENCE - 1) * 100:.4f}")
    print(f"untrimmed_pct = {(outputs[32] / REFERENCE - 1) * 100:.4f}")

    fixed = f".param code={code} calmode=0"
    if mode == "tc":
        low, high = TEMPERATURES
        body = f"{fixed}\n.control\ndc temp {low} {high} 5\nwrdata sweep.txt i(vload)\n.endc"
        simulate(folder, "tc", body, header, netlist, rig)
        temperatures, currents = read_columns(folder / "sweep.txt", (high - low) // 5 + 1)
        print(f"tc_ppm = {box_tempco_ppm(temperatures, currents):.3f}")
    elif mode == "line":
        low, high = SUPPLIES
        body = f"{fixed}\n.control\ndc vsupply {low} {high} 0.05\nwrdata sweep.txt i(vload)\n.endc"
        simulate(folder, "line", body, header, netlist, rig)
        supplies, currents = read_columns(folder / "sweep.txt", round((high - low) / 0.05) + 1)
        print(f"reg_pct_per_v = {line_regulation_pct_per_volt(supplies, currents, outputs[code]):.4f}")
    else:
        raise SystemExit(f"trim_sweep: unknown mode {mode!r}, use tc or line")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: trim_sweep.py tc|line")
    main(sys.argv[1])
