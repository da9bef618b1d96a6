import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_sweep  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+\$root/(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FROM_NETLIST = ("build/spice/jacur_core.spice",)  # extracted, in signoff's netlist
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELLS_DECK = "benches/dip.sp"
COSIM_DECK = "benches/dip_recovery.sp"
FIGURES = ("lock_us", "code", "code_changes", "recovery_1v0_pct", "recovery_0v6_pct",
           "overshoot_1v0_pct", "overshoot_0v6_pct")
TIMEOUT = 1800  # s; the cells deck takes 7 to 8 minutes


# DECKS

def inlined(root, relative, seen=()):
    """A file's lines with the project's own includes written in, depth first, and those that signoff's
    netlist brings dropped."""
    if relative in seen:
        raise ValueError(f"{relative} includes itself")
    path = root / relative
    if not path.is_file():
        raise ValueError(f"{relative}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        included = INCLUDE.match(line.strip())
        if included and included[1] in FROM_NETLIST:
            continue
        if included:
            lines += inlined(root, included[1], (*seen, relative))
        else:
            lines.append(line)
    return lines


def body(root, relative):
    """A deck's text less its title and its .end, as signoff would run it, with $ROOT replaced."""
    lines = inlined(root, relative)
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ValueError(f"{relative} does not end with .end")
    return "\n".join(lines[1:-1]).replace("$ROOT", str(root))


def figures(text, where):
    """The last value printed under each name of FIGURES."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{where}: {name} = {value!r} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    return found


# RUNS

def simulate(folder, name, text, header, netlist, kit):
    trim_sweep.simulate(folder, name, text, header, netlist, f".include {kit}", timeout=TIMEOUT)
    log = folder / f"{name}.log"
    return figures(log.read_text(), log)


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit.is_file():
        raise RuntimeError(f"{kit}: no such file")

    # the cal bench's logic on the same rig gives the code that the cells must lock
    cosim = simulate(folder, "dip_cosim", body(root, COSIM_DECK), header, netlist, kit)
    cells = simulate(folder, "dip_cells", body(root, CELLS_DECK), header, netlist, kit)

    for name in FIGURES:
        print(f"{name} = {cells[name]:.10g}")
    print(f"cal_code = {cosim['code']:.10g}")
    print(f"code_vs_cal = {cells['code'] - cosim['code']:.10g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"dip_pair: {error}", file=sys.stderr)
        sys.exit(1)
