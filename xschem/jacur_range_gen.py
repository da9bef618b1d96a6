#!/usr/bin/env python3
"""Types out jacur_range.sch and jacur_range.sym beside this script."""
import pathlib
import textwrap

from symbol_writer import write_symbol

OUT = pathlib.Path(__file__).resolve().parent

PORTS = ["vdd", "vss", "iin", "iout", "act", "actb", "vgo", "calb"]

N_W, N_L = 24, 20          # NMOS mirror unit, two in series
NC_W, NC_L = 40, 1         # its low-VT cascode
P_W, P_L = 100, 16         # PMOS mirror unit
PC_W, PC_L = 10, 0.5       # its cascode
K1, K2 = 2, 5              # NMOS and PMOS ratios, k1.k2 = 10

lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
counter = {"p": 0}
lines.append("T {Written by jacur_range_gen.py; edit the script, not this file} -600 -1400 0 0 0.3 0.3 {}")


def fmt(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


def label(x, y, net, right=True):
    counter["p"] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=p{counter['p']} lab={net}}}")


def text(x, y, s):
    s = "\n".join(textwrap.wrap(s, 44))
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(name, x, y, d, g, s, w, l, reason, model, mult=1):
    b = "vdd" if model.startswith("pfet") else "vss"
    ad = fmt(w * 0.29)
    pd = fmt(2 * (w + 0.29))
    lines.append(
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W={fmt(w)}\nL={fmt(l)}\nnf=1\nmult={mult}\n"
        f"ad={ad} as={ad} pd={pd} ps={pd}\n"
        f"nrd=0 nrs=0 sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
    top, bottom = (s, d) if model.startswith("pfet") else (d, s)
    label(x + 20, y - 30, top)
    label(x + 20, y + 30, bottom)
    label(x - 20, y, g, right=False)
    label(x + 20, y, b)
    if reason:
        text(x + 110, y + 20, reason)


def cap(name, x, y, net, value, note):
    lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n}}")
    label(x, y - 30, net)
    label(x, y + 30, "vdd")
    if note:
        text(x + 40, y - 10, note)


def mim(name, x, y, top, bottom, side, note):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={fmt(side)} L={fmt(side)} MF=1 "
                 f"model=cap_mim_m3_1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if note:
        text(x + 40, y - 10, note)


def section(x, y, s):
    lines.append(f"T {{{s}}} {x} {y} 0 0 0.4 0.4 {{}}")


# PORTS
for i, p in enumerate(PORTS):
    sym = "iopin" if p in ("vdd", "vss", "iin", "iout") else "ipin"
    lines.append(f"C {{devices/{sym}.sym}} -600 {-1200 + 30 * i} 0 0 {{name=p{100 + i} lab={p}}}")

# SLOW GATE EDGES
section(0, -1300, "SLOW GATE EDGES")
mos("Msp_act", 0, -1150, "actd", "actb", "vdd", 0.42, 10,
    "long devices give edges of 8 to 25 ns on the steering gates, so the charge that they inject stays small against 2 uA",
    "pfet_01v8")
mos("Msn_act", 0, -1000, "actd", "actb", "vss", 0.42, 16, "", "nfet_01v8")
mos("Msp_actb", 700, -1150, "actbd", "act", "vdd", 0.42, 10, "same for the complement", "pfet_01v8")
mos("Msn_actb", 700, -1000, "actbd", "act", "vss", 0.42, 16, "", "nfet_01v8")

# STEERING
section(1400, -1300, "STEERING")
mos("Msleep_n", 1400, -1150, "iout", "actbd", "iin", 1, 0.5,
    "sleep switch, transmission gate so that the whole compliance range passes", "nfet_01v8")
mos("Msleep_p", 1400, -1000, "iout", "actd", "iin", 1, 0.5, "", "pfet_01v8")
mos("Mact_n", 2100, -1150, "ni", "actd", "iin", 1, 0.5,
    "active switch into the NMOS diode", "nfet_01v8")
mos("Mact_p", 2100, -1000, "ni", "actbd", "iin", 1, 0.5, "", "pfet_01v8")

# KEEP-ALIVE AND PRE-CHARGE
# Six trim units in series on the trim's gate line give about 2.5 nA, which holds both mirrors' gates near
# their working point in sleep while the cell draws under 10 nA. It stays on in the active range: switching
# it coupled its gates' charge into the trim's gate line and moved the sleep output by 0.5%. It adds 0.13% to
# the ratio. The keep-alive alone would take milliseconds to charge the mirrors' 16 pF and 54 pF of gate from
# power-up, so about 1 uA pre-charges them while a calibration runs.
section(2800, -1300, "KEEP-ALIVE AND PRE-CHARGE")
stack = ["vdd", "k1", "k2", "k3", "k4", "k5", "ni"]
for i in range(6):
    mos(f"Mkeep{i}", 2800, -1150 + 150 * i, stack[i + 1], "vgo", stack[i], 2, 20,
        "six trim units in series, about 2.5 nA from the trim's own gate line" if i == 0 else "", "pfet_01v8")
# Each inner node of a long PMOS stack carries an estimate of its well and wire to vdd. Without them the
# 125 C transients stopped in the first nanoseconds of the supply ramp.
for i, node in enumerate(["k1", "k2", "k3", "k4", "k5"]):
    cap(f"Ckeep{i}", 4200 + 250 * i, -1150, node, "5f", "wire and well estimate, to vdd" if i == 0 else "")
mos("Mprecharge", 3500, -1150, "ni", "calb", "vdd", 1, 20,
    "about 1 uA while cal is high, gate on calb and not on the trim's gate line, so that cal_done leaves the trim undisturbed",
    "pfet_01v8")

# NMOS MIRROR
section(0, -600, "NMOS MIRROR 1:2")
mos("Mnd_c", 0, -450, "ni", "ni", "nd1", NC_W, NC_L,
    "low-VT cascode on the shared gate, its lower VT leaves the units 0.21 V or more of VDS",
    "nfet_01v8_lvt")
mos("Mnd_a", 0, -300, "nd1", "ni", "nd2", N_W, N_L,
    "unit of two W=24 L=20 in series, 960 um2 for the ratio's mismatch, weak to moderate inversion for headroom",
    "nfet_01v8")
mos("Mnd_b", 0, -150, "nd2", "ni", "vss", N_W, N_L, "", "nfet_01v8")
mos("Mno_c", 700, -450, "pg", "ni", "no1", NC_W, NC_L, "two units, same as the diode side", "nfet_01v8_lvt", K1)
mos("Mno_a", 700, -300, "no1", "ni", "no2", N_W, N_L, "", "nfet_01v8", K1)
mos("Mno_b", 700, -150, "no2", "ni", "vss", N_W, N_L, "", "nfet_01v8", K1)

# CASCODE BIAS
# A tenth of an NMOS unit into a long PMOS diode puts each PMOS cascode's gate so that the PMOS units keep
# their VSD over corners and temperature. At a fifth (W=4.8) the output cascodes lost their saturation at the
# hot corners by about 1 mV, and the sinks' drains, which follow the supply, put more ripple on the NMOS gate
# line (-22.9 against -23.3 dB of decision-weighted rejection at ss_cold, before the feedforward capacitor).
section(1400, -600, "CASCODE BIAS")
mos("Mnb_a", 1400, -300, "pb", "ni", "nb2", 2.4, N_L, "a tenth of an NMOS unit, 0.2 uA", "nfet_01v8")
mos("Mnb_b", 1400, -150, "nb2", "ni", "vss", 2.4, N_L, "", "nfet_01v8")
mos("Mpb_a", 1400, -600 + 150, "pb1", "pb", "vdd", 3, 20,
    "two W=3 L=20 in series, wide enough that its VT matches the cascode's and the diode side conducts in sleep",
    "pfet_01v8")
mos("Mpb_b", 2100, -450, "pb", "pb", "pb1", 3, 20, "", "pfet_01v8")
cap("Cpb", 2100, -150, "pb1", "5f", "wire and well estimate, to vdd")
cap("Cpbo", 3500, -150, "pbo1", "5f", "")
mos("Mnbo_a", 2800, -300, "pbo", "ni", "nbo2", 2.4, N_L,
    "the output cascodes have their own bias, so that cutting them leaves the diode side undisturbed", "nfet_01v8")
mos("Mnbo_b", 2800, -150, "nbo2", "ni", "vss", 2.4, N_L, "", "nfet_01v8")
mos("Mpbo_a", 2800, -450, "pbo1", "pbo", "vdd", 3, 20, "", "pfet_01v8")
mos("Mpbo_b", 3500, -450, "pbo", "pbo", "pbo1", 3, 20, "", "pfet_01v8")

# PMOS MIRROR
section(0, 0, "PMOS MIRROR 1:5")
mos("Mpd", 0, 150, "pd1", "pg", "vdd", P_W, P_L,
    "W=100 L=16, 1600 um2 a unit for the ratio's mismatch, VSG 1.27 V at ss cold leaves the NMOS side 0.43 V",
    "pfet_01v8")
mos("Mpd_c", 0, 300, "pg", "pb", "pd1", PC_W, PC_L,
    "diode taken at the cascode's drain, so the units see the same VSD on both sides", "pfet_01v8")
mos("Mpo", 700, 150, "po1", "pg", "vdd", P_W, P_L, "five units", "pfet_01v8", K2)
mos("Mpo_c", 700, 300, "iout", "pcg", "po1", PC_W, PC_L,
    "regular VT so that it cuts the output with its gate at vdd: low-VT cascodes leaked 25 nA at ff hot; "
    "small so that its gate's swing couples little into iout", "pfet_01v8", K2)

# OUTPUT CUT
# In sleep the output units' drains are tied to the diode unit's drain, which sits at their active VSD, so the
# cascodes open without emptying 0.3 pF charged to vdd into iout: without it the output rose to 5 uA 2 us after
# act and fell back to 3.9 uA.
section(1400, 0, "OUTPUT CUT")
mos("Mhold", 2100, 300, "po1", "actd", "pd1", 1, 0.5,
    "off in the active range, where both ends sit at the same VSD", "pfet_01v8")
mos("Mcut_n", 1400, 150, "pcg", "actd", "pbo", 0.42, 0.5, "output cascodes' gate to their bias", "nfet_01v8")
mos("Mcut_p", 1400, 300, "pcg", "actbd", "pbo", 0.42, 0.5, "", "pfet_01v8")
mos("Mcut", 2100, 150, "pcg", "actd", "vdd", 0.42, 0.5, "or to vdd in sleep", "pfet_01v8")

# SUPPLY FEEDFORWARD
# The NMOS output's drain (pg) rides on the supply, so Mno_c's drain junctions draw a current from pg and its
# gate-drain capacitance pushes one into ni, and both raise the output as the supply rises: at ss cold that was
# 1.7% of the output per volt at 40 kHz, and it set the active range's decision-weighted rejection. A capacitor
# from vdd into the cascodes' source supplies part of the units' current, so the cascodes draw that much less
# from pg. It is placed last so that the devices above keep their mismatch draws.
section(1400, -800, "SUPPLY FEEDFORWARD")
mim("Cff", 1050, -150, "no1", "vdd", 11,
    "0.25 pF, 0.22 to 0.28 pF over the cap corners; cuts the cell's own share at 40 kHz by 3 to 13 dB over corners")

# OUTPUT BLEED
# After act rises the output cascodes conduct only once the mirrors have slewed from their keep-alive point,
# 2 to 3 us, and meanwhile pcg's fall, through their gate-drain capacitance, pulled up to 1.7 nA out of the load.
# A bleed of about 12 nA from the trim's gate line keeps iout sourcing through that gap. It flows in the active
# range only and adds 0.06% to the active output.
# When the switch cuts the bleed, its channel charge lands on the trim's gate line, and that moved the sleep
# output by 0.4% for 10 us after act fell. A dummy gate of 0.3 times its area, whose channel comes and goes with
# act, returns the same charge, and Mbleed_off makes the bleed's charge leave on the same edge.
section(2800, -100, "OUTPUT BLEED")
mos("Mbleed", 2800, 150, "bl", "vgo", "vdd", 1, 20,
    "11 to 13 nA over corners at the locked code, which leaves 6 nA or more into the load while pcg falls",
    "pfet_01v8")
mos("Mbleed_on", 3500, 150, "iout", "actbd", "bl", 0.42, 0.5, "on in the active range", "pfet_01v8")
mos("Mbleed_off", 2800, 300, "bl", "actd", "vdd", 0.42, 0.5, "holds the bleed's drain at vdd in sleep", "pfet_01v8")
mos("Mbleed_dummy", 3500, 300, "act", "vgo", "act", 1, 6,
    "charge cancellation, tuned for the least sleep output step after act falls at seven corners", "pfet_01v8")
cap("Cbleed", 4200, 150, "bl", "5f", "wire and well estimate, to vdd")

with open(f"{OUT}/jacur_range.sch", "w") as f:
    f.write("\n".join(lines) + "\n")

# SYMBOL
write_symbol(f"{OUT}/jacur_range.sym", PORTS, {"iout": 40})
