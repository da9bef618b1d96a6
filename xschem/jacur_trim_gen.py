#!/usr/bin/env python3
"""Types out jacur_trim.sch and jacur_trim.sym beside this script."""
import pathlib
import textwrap

from symbol_writer import write_symbol

OUT = pathlib.Path(__file__).resolve().parent

PORTS = ["vdd", "vss", "vgo", "vco",
         "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
         "trimb5", "trimb4", "trimb3", "trimb2", "trimb1", "trimb0",
         "cal", "calb", "iout", "icmp"]

SW_MODEL = "pfet_01v8"
SW_W, SW_L = 1, 0.5        # leg steering switches
OUT_W, OUT_L = 4, 0.5      # output select switches
UNIT_W, UNIT_L = 2, 16     # trim unit, the output diode's unit
HALF_W, HALF_L = 1, 16     # half unit
CAS_W, CAS_L = 1, 2        # unit cascode
WIRE = {"bus": "10f", "leg": "5f"}
# The leg wires run over the array's n-well, so their estimate goes to vdd. Tied to vss, it pulled
# each leg below vdd in the first nanoseconds of a power-up and pushed the mid node above vdd, where
# the L=16 source's model capacitance is negative at 125 C and the transient stopped.
LEG_NOTE = "wire estimate, over the n-well (vdd)"

lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
counter = {"p": 0}
lines.append("T {Written by jacur_trim_gen.py; edit the script, not this file} -600 -1400 0 0 0.3 0.3 {}")


def fmt(v):
    s = f"{v:.4f}".rstrip("0").rstrip(".")
    return s


def label(x, y, net, right=True):
    counter["p"] += 1
    flip = 1 if right else 0
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=p{counter['p']} lab={net}}}")


def text(x, y, s):
    s = "\n".join(textwrap.wrap(s, 40))
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")


def pfet(name, x, y, d, g, s, w, l, mult, reason, b="vdd", model="pfet_01v8"):
    ad = fmt(w * 0.29)
    pd = fmt(2 * (w + 0.29))
    lines.append(
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={fmt(w)}\nL={fmt(l)}\nnf=1\nmult={mult}\n"
        f"ad={ad} as={ad} pd={pd} ps={pd}\n"
        f"nrd=0 nrs=0 sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
    label(x + 20, y - 30, s)
    label(x + 20, y + 30, d)
    label(x - 20, y, g, right=False)
    label(x + 20, y, b)
    text(x + 110, y + 20, reason)


def cap(name, x, y, net, value, reference="vss", note="wire estimate"):
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n}}")
    label(x, y - 30, net)
    label(x, y + 30, reference)
    text(x + 40, y - 10, note)


def section(x, y, s):
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.4 0.4 {{}}")


# PORTS
for i, p in enumerate(PORTS):
    sym = "iopin" if p in ("vdd", "vss") else ("opin" if p in ("iout", "icmp") else "ipin")
    lines.append(f"C {{devices/{sym}.sym}} -600 {-1200 + 30 * i} 0 0 {{name=p{100 + i} lab={p}}}")

# UNIT LEGS
section(0, -1300, "UNIT LEGS")
legs = [("base", 96, None), ("b0", 1, 0), ("b1", 2, 1), ("b2", 4, 2),
        ("b3", 8, 3), ("b4", 16, 4), ("b5", 32, 5)]
dx = 900
for k, (tag, units, bit) in enumerate(legs):
    x = k * dx
    mid = f"mid_{tag}"
    leg = "bus" if bit is None else f"leg_{tag}"
    pfet(f"Msrc_{tag}", x, -1100, mid, "vgo", "vdd", UNIT_W, UNIT_L, units,
         f"96 units of W={UNIT_W} L={UNIT_L}, the unit of the reference diode" if bit is None
         else f"{units} unit{'s' if units > 1 else ''} of W={UNIT_W} L={UNIT_L} for bit {bit}")
    pfet(f"Mcas_{tag}", x, -900, leg, "vco", mid, CAS_W, CAS_L, units,
         "W=1 L=2 a unit, weak inversion, saturated with 0.13 V at ss cold")
    if bit is None:
        text(x, -780, "base leg always on the bus")
        continue
    pfet(f"Mon_{tag}", x, -650, "bus", f"trimb{bit}", leg, SW_W, SW_L, 1,
         "regular VT, off at VSG -0.35 V at the top of compliance, low-VT leaked 1 nA each at ff hot", model=SW_MODEL)
    pfet(f"Mdump_{tag}", x + 420, -650, "vss", f"trim{bit}", leg, SW_W, SW_L, 1,
         "same as the bus switch, so the leg node and supply current do not move with the bit", model=SW_MODEL)
    cap(f"Cleg_{tag}", x + 420, -900, leg, WIRE["leg"], "vdd", LEG_NOTE)

# HALF UNIT
section(0, -450, "HALF UNIT")
x = 0
pfet("Mhalf_src", x, -350, "half_mid", "vgo", "vdd", HALF_W, HALF_L, 1,
     "half unit, half the W of the unit at its L: two units in series gave 0.53 to 0.55 units")
pfet("Mhalf_cas", x + 900, -350, "leg_half", "vco", "half_mid", 1, 4, 1,
     "W=1 L=4 keeps the current density of the unit cascode")
pfet("Mhalf_on", x + 1800, -350, "bus", "cal", "leg_half", SW_W, SW_L, 1,
     "half unit to the bus while cal is low, centres the search truncation", model=SW_MODEL)
pfet("Mhalf_dump", x + 1800, -100, "vss", "calb", "leg_half", SW_W, SW_L, 1,
     "half unit to dump while cal is high", model=SW_MODEL)
cap("Cleg_half", x + 2400, -250, "leg_half", WIRE["leg"], "vdd", LEG_NOTE)

# OUTPUT SELECT
section(3600, -450, "OUTPUT SELECT")
x = 3600
pfet("Mout", x, -350, "iout", "cal", "bus", OUT_W, OUT_L, 1,
     "W=4 L=0.5 passes 2.5 uA with the bus at 1.26 V at ss cold, 0.24 V under the cascode source", model=SW_MODEL)
pfet("Mcmp", x, -100, "icmp", "calb", "bus", OUT_W, OUT_L, 1,
     "same as Mout, so the bus sits alike in both modes", model=SW_MODEL)
cap("Cbus", x + 600, -250, "bus", WIRE["bus"])

with open(f"{OUT}/jacur_trim.sch", "w") as f:
    f.write("\n".join(lines) + "\n")

# SYMBOL
write_symbol(f"{OUT}/jacur_trim.sym", PORTS, {"iout": 40, "icmp": 80})
