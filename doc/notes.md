# Design notes

These notes keep the numbers behind the sizes and every design failure met so far, with its cause and fix. Figures here come from schematic simulations. Runs named "scratch" were made outside CI with plain ngspice decks on the kit's combined library; the others name their signoff bench.

## Temperature compensation

Each core was first run alone with an ideal loop amplifier (scratch, tt, 1.8 V, -40 to 125 C). With N = 8 and W/L = 20/2 diodes, the diode current is PTAT with a slope of about +2100 ppm/C, and the VGS branch falls at about -2100 ppm/C, so the resistor ratio alone nulls each core's slope at 42.5 C.

| Core | PTAT resistor | VGS resistors | Residual curvature (1/K²) | Box tempco alone |
|---|---|---|---|---|
| core_dn | res_generic_po 1 x 1750 um | res_high_po_1p41, 2160 um | -1.24e-6 | 29 ppm/C |
| core_up | res_high_po_1p41, 400 um | res_generic_po 1 x 9900 um | +0.42e-6 | 15 ppm/C |

The curvatures have opposite signs, so both cores are added. This differs from the hand estimate in the plan, which had both cores curving down and core_dn subtracted. The sign came out of the kit models once the op-amp and mirror were real, and no negative copy is needed. With the curvatures above, a/b = 0.36 cancels the curvature, and we chose a = 5 and b = 14 of each core's 40 mirror units. The sum current (0.93 uA at tt) feeds an output diode of 59 trim units (see the trim range below). The sum then measured 9.2 ppm/C (scratch, tt) and 10.2 ppm/C at the output after the trim search (tc bench, tt).

The mirror units changed for matching (next section), so each core's slope was nulled again at 42.5 C by its R_ptat, which went from 1750 to 1760 um (core_dn) and from 400 to 403 um (core_up). Each core alone then gave the figures below (scratch, core only with its copy into the sum, -40 to 125 C in 5 C steps). Slope and curvature are the linear and quadratic terms of a fit about 42.5 C, divided by the current there.

| Corner | core_dn slope, curvature | core_up slope, curvature | Sum box tempco |
|---|---|---|---|
| tt | -0.9 ppm/C, -0.65e-6/K² | -0.2 ppm/C, +0.18e-6/K² | 6.8 ppm/C |
| ss_cold (res high) | -41.2 ppm/C, -0.64e-6/K² | +27.1 ppm/C, +0.15e-6/K² | 8.7 ppm/C |
| ff_hot (res low) | +40.4 ppm/C, -0.65e-6/K² | -26.6 ppm/C, +0.22e-6/K² | 15.1 ppm/C |

At the output, after the trim search, the tc bench gave 9.6 ppm/C at tt, 17.4 ppm/C at ss_cold and 19.4 ppm/C at ff_hot (signoff sim, schematic).

## Matching

The first circuit's fixed-seed runs of the tc bench (16 samples at tt, schematic) gave a tempco of 21 to 208 ppm/C with a sigma of 46 ppm/C, an untrimmed sigma of 4.3% and a code sigma of 5.7. Two causes were found with scratch decks of the core alone (16 fixed seeds, tt).

- The op-amp offset was larger than estimated. Measured as V(node_b) - V(node_a) with the loop closed, its sigma was 4.0 mV (core_dn) and 4.8 mV (core_up). An estimate from the operating point (each device's gm and the kit's mismatch coefficient) gave 4.5 mV, because the W=1 L=4 loads and the W=2 L=8 sinks ran at gm/ID of 15 and 20 against 8.8 for the input pair.
- Mirror ratios set the slope. A VT error in a mirror gives a ratio error of gm/ID times the error, and gm/ID falls as 1/T in moderate inversion, so a 1% ratio error also tilts the output by about 33 ppm/C. Removing one group's mismatch draw at a time (a mult of 1e8 on its devices, since the kit divides the draw by sqrt(l·w·mult)) showed it: with the op-amps already at 1 mV, removing the op-amps' draws moved the sum's slope sigma from 24 to 21 ppm/C, and removing the core mirrors' or the sum's moved it to 15 and 20 ppm/C.

The fix sizes every matched device for a low gm/ID and the area that the budget needs.

| Device | First circuit | Now | Why |
|---|---|---|---|
| PMOS mirror unit (branches, tail, bias, copies a and b) | W=1 L=4 | W=2 L=16 | gm/ID 13.6, four times the area |
| op-amp input pair (pfet_01v8_lvt) | W=4 L=20, one a side | W=28 L=14, two a side | 784 um² a side, gm/ID 18 |
| op-amp loads | 5 units W=1 L=4 | 3 units W=2 L=16 | core unit density, less sink current |
| op-amp sinks and bias | 5 and 3 of W=2 L=8 | 4 and 3 of W=2 L=20 | gm/ID 17 on 160 um² |
| NMOS sum diode, copy and vco source | W=2 L=8 | W=4 L=16 | same W/L, four times the area |
| output diode, trim units | W=1 L=8 | W=2 L=16 | same W/L, four times the area |
| half unit | W=1 L=16 | W=1 L=16 | half the unit's W at its L |

A regular-VT input pair would need a third of the area, but its VSG at ss and -40 C is 1.18 V at 0.25 uA, which leaves no room above the 0.59 V of node B on a 1.7 V supply (scratch). The low-VT device needs 0.71 V there.

The loop offset, one sigma, from the operating point at tt (scratch):

| Term | First circuit | Now |
|---|---|---|
| input pair | 1.72 mV | 0.55 mV |
| loads | 3.23 mV | 0.38 mV |
| sinks | 2.45 mV | 0.56 mV |
| branch mirror (2·VT·ε) | 0.51 mV | 0.16 mV |
| weak-inversion pair | 0.56 mV | 0.56 mV |
| total | 4.47 mV | 1.05 mV |

Measured in the scratch Monte-Carlo, the op-amp part fell from 4.0 and 4.8 mV to 1.04 and 1.02 mV. The total of 1.05 mV is 1.9% of VT·ln8 at 27 C, inside the plan's 2%. The same devices also set the untrimmed spread, so it fell with them.

The tc and cal_mismatch benches, 16 fixed-seed samples a corner (signoff sim, schematic):

| Corner | Tempco range | Tempco sigma | Mean + 3 sigma | Locked codes (tc) | Code sigma | Untrimmed sigma |
|---|---|---|---|---|---|---|
| tt | 6.5 to 57.0 ppm/C | 12.9 ppm/C | 62.7 ppm/C | 27 to 33 | 1.63 | 1.30% |
| ss_cold | 8.8 to 68.5 ppm/C | 16.3 ppm/C | 79.6 ppm/C | 44 to 53 | 2.33 | 1.33% |
| ff_hot | 6.0 to 65.4 ppm/C | 15.9 ppm/C | 78.3 ppm/C | 10 to 14 | 1.20 | 1.27% |

cal_mismatch locked codes 28 to 31 at tt and 46 to 50 at ss_cold, with calibrated errors of -0.26 to +0.50% and -0.22 to +0.33%.

On the extracted core, the sign-off run in CI gave, over the same 16 samples a corner (mean - 3 sigma to mean + 3 sigma):

| Corner | Tempco | Locked code (tc) | Locked code (cal_mismatch) | Calibrated error |
|---|---|---|---|---|
| tt | -4.4 to 53.4 ppm/C | 27.1 to 33.2 | 26.8 to 32.2 | -0.70 to +0.92% |
| ss_cold | 0.6 to 52.3 ppm/C | 44.5 to 53.2 | 44.7 to 51.8 | -0.54 to +0.80% |
| ff_hot | 2.4 to 46.6 ppm/C | 10.1 to 15.3 | 9.9 to 14.4 | -0.66 to +1.09% |

The tempco sigmas are lower than on the schematic (7 to 10 ppm/C against 13 to 16 ppm/C). The two netlists list different devices, so the same seeds give different draws, and with 16 samples the difference was not examined further.

## Departures from the plan

- Both cores are added, as above.
- The core mirrors carry no cascode and the cores have no vcp port. The op-amp holds both branches at the same voltage, and every copy drains into a node referred to ground, so the supply moves all drain voltages alike. Line regulation measured 0.20 to 0.61 %/V (line bench, all corners) against 1 %/V.
- The comparator's mirror is 3200 um² a side (eight W=20 L=20 devices in series) rather than the planned 300 um², because the planned size put the iref pin above 1.0 V at ff and 125 C.

## Trim range

The search keeps the largest code whose output, (96 + code) units, is at most the reference, and the half unit is added once the code is locked. With a unit of u, an untrimmed error d of the sum current (the output at code 32 against 2.0 uA) needs the code 128/(1 + d) - 96 at the nominal unit, so codes 0 to 63 correct d from -19.5% to +33.3%. The corners measured (tc bench, schematic) with the first output diode of 60 units:

| Term | ss_cold | ff_hot |
|---|---|---|
| untrimmed error of the sum current, tc bench | -13.0% | +16.5% |
| mismatch of the sum, 3 sigma from the spread of locked codes in cal_mismatch (about 2 codes a sigma) | -4.7% | +4.7% |
| code needed at 3 sigma, 60-unit diode | 59.5 | 9.6 |

The slow side then kept only 3.5 codes. The output diode now has 59 units, which raises the unit by 1.7% and moves both corners by about 2 codes, so each side keeps 6 to 8 codes at 3 sigma. The untrimmed output at code 32 is now 1.8% high at tt (tc bench).

| Corner (tc bench, 59 units) | Locked code | Untrimmed error | Codes over five mismatch samples (cal_mismatch) |
|---|---|---|---|
| tt | 29 | +1.8% | 25 to 30 |
| ss_cold | 48 | -11.5% | 44 to 48 |
| ff_hot | 12 | +18.5% | 9 to 13 |

## Failures and fixes

- **Kit devices ignored mult.** A scratch core with mult=8 on the N-fold diode settled at 0.66 uA with almost no diode current. The kit's subcircuits use mult for the mismatch only, and the copies come from m. xschem writes both, so the schematics are right. Scratch decks now give m as well.
- **Op-amp offset moved with temperature.** The first op-amp had W=2 L=8 loads, whose diode sat 0.2 V away from the output. The systematic offset went from 2.2 mV to 0.2 mV over temperature, which is 2% of the 87 mV PTAT voltage, and each core showed about 110 ppm/C. The loads now use the core's own unit (W=1 L=4 at 50 nA), so the diode rests at the core's gate voltage. The offset is now a few microvolts and each core came back to 15 to 29 ppm/C.
- **Sum mirror ratio drifted.** A plain NMOS copy of the sum current saw 0.1 V of drain voltage at -40 C and 0.5 V at 125 C against its diode. The ratio moved 1.6% and the output tempco was 100 ppm/C. A self-biased cascode (W/L 20 times that of the mirror device) holds both drains at the same level, and the drift is now 0.05%.
- **Low-VT steering switches leaked.** In the trim array, low-VT switches leaked about 1 nA each at ff and 125 C with the output at vdd - 0.35 V, and the output fell 0.33%. Regular-VT switches leak 35 pA.
- **Half unit from two units in series was 0.53 to 0.55 units.** One W=1 L=16 device gives 0.500 to 0.503 units at every corner.
- **Comparator kicked the gate line between trials.** With icmp resting at a rail, the copy's cascode left saturation and the next decision moved by 0.12%. Two clamp devices across the first inverter hold icmp near its trip point.
- **Comparator mirror sat off the trip point.** The gap between the trip point (0.7 V) and the diode (0.9 V) added -0.1%. A low-VT cascode on each side holds both drains at the same level.
- **Power-up transients stalled at ff_hot.** Runs at ff, 125 C, some of them under mismatch, stopped with "timestep too small" in the first nanoseconds of the supply ramp, first on zero-volt sense sources, then on the trim's floating leg nodes, then on the supply source itself. The benches now read currents across 1 kohm instead of zero-volt sources, start every power-up from 0 V on all nodes (uic), and every run uses gear integration with trtol = 1 and a 10 pA/V shunt on each node (sign-off configuration). With these, every sample at every corner runs, and the ff_hot cal run takes about 50 s.
- **Start-up ramps began from the nodesets.** With uic, ngspice loads the .nodeset values as the initial state of a transient. Every ramp of the startup bench therefore began with both gate lines at 0.8 V and nodes A and B at 0.52 V while vdd was 0 V, so the bench did not start the cores from an unpowered state, and at ff and 125 C the drains held above the unpowered wells sent junction current into the supply source. The run at ff_highrc stopped within 1.4 ns on vsupply#branch in every sample. The nodesets are now zero during both ramps (parameter running) and take their values only for the running-state operating point. The first sample point of the fast ramp now reads 2 uV on vgp1 instead of 0.80 V.
- **Power-up stopped at 125 C on the trim legs.** The startup bench at ff_highrc and ff_hot (5 of 5 samples) and cal_mismatch at ff_hot (7 of 16) stopped within 1.5 ns of the supply ramp, on vsupply#branch or on a trim node. The 5 fF leg wire estimates (Cleg) went to vss, while every other capacitance of a leg node is a junction to the n-well at vdd. Each leg therefore lagged the ramp and, through its cascode, pushed the mid node above vdd (mid_b0 at 1.76 times vdd after 0.24 ns, ff_highrc sample 4, scratch). The W=2 L=16 source unit then has its drain above its source, and at 125 C the kit's charge model gives that side a negative intrinsic capacitance at zero bias (-1.74 fF against 1.14 fF of junction at ff, -0.08 fF at 27 C). Ramped through VDS = 0 alone, the unit's drain capacitance went from +8.0 fF to about -0.4 fF. The mid node was left with almost no capacitance and only the 10 pA/V shunt, and Newton failed down to the smallest step. One leg alone on the ramp (ff, 125 C) stops on its first step with Cleg to vss and runs with Cleg to vdd, or with the former W=1 L=8 unit as source, which is why the stops grew with the unit and only the 125 C corners failed.
  The leg wires run over the array's n-well, so jacur_trim_gen.py now places their estimate from each leg node to vdd (Cleg_b0 to Cleg_b5 and Cleg_half). Cbus is unchanged. Startup now runs in every sample at all five corners and cal_mismatch at ff_hot in all 16 (codes 10 to 13, error -0.18 to +0.58%).
- **jacur_core's netlist went stale.** build/spice/jacur_core.spice carries its children, but make remade it only when jacur_core.sch changed, so a change in a child schematic (the R_ptat lengths) reached the leaf netlists and not the core's. It is now remade whenever any schematic changes.
- **The trim search took five minutes on the extracted core.** The drawn core extracts as about 720 devices, one for each drawn unit, against about 100 instances with m in the schematic, and the search swept all 64 codes twice. It now makes the SAR's six trials at operating points and then the output at codes 32 and the locked code, and a tc run at tt takes about 70 s (signoff sim, extracted).
- **Inner nodesets were ignored on the extracted core.** The extracted netlist is flat (xcore_dn_node_a), so the trim rig's nodesets on xcore.xcore_dn.node_a gave warnings and did nothing. The rig now sets only the two gate lines, and its operating points converge at every corner.
- **The drawn resistors kept the old R_ptat lengths.** LVS does not compare resistor bodies, so the layout still drew 1750 and 400 um after the schematic moved to 1760 and 403 um, and the extracted tempco at tt read 20.4 ppm/C against 9.6 ppm/C on the schematic. Every resistor of the layout was then checked by hand against the schematic (segments times length).
- **Line regulation missed at ss_lowrc.** The first full sign-off run with the crossings gave 1.003 %/V at ss, 1.7 V, -40 C with low resistors (extracted), against 1 %/V. The output rose 0.25% from 1.7 to 1.95 V, steepest at the low end, while the two cores' sum moved only 0.03% (scratch). The NMOS sum copy sits at 90 mV of VDS, set by its self-biased cascode, and at -40 C that is near the edge of saturation, so its current follows its VDS closely. The copy's cascode (W=20 L=2) passed 1.4 mV of vgo's 0.25 V swing to copy_low, which moved the copy and with it the output diode and every trim unit by 0.25%. Both cascodes are now W=40 L=4, the same W/L with four times the gain, and the row gives 0.64 %/V at ss_lowrc, 0.59 %/V at ss_cold and 0.42 %/V at tt (line bench, extracted). The cascodes stand in four columns of five, which added 9% to the core's area.
- **Control lines took ">" as a redirect.** The cal bench now compares with "gt".
- **Operating points failed with the default gmin.** The first tempco run at ss_cold gave 220 to 261 ppm/C because one point of the temperature sweep fell by 3.5%. The operating point there had needed gmin stepping, which failed, and ngspice went on with a point whose gate nodes still carried tenths of a microamp. With 1 C steps there were 29 such failures. The default gmin of 1e-12 S is not small against the 15.8 nA trim unit. With gmin = 1e-14 S, set for every run in the sign-off configuration, the same sweep has no failure and the curve is smooth (17.6 ppm/C, tc bench, ss_cold). The trim search at ss_cold also moved from code 50 to 51.

## Corner crossings

The crossings of passives against transistors are corners of the sign-off configuration (ss_lowrc: ss, 1.7 V, -40 C, low resistors and capacitors; ff_highrc: ff, 1.7 V, 125 C, high resistors and capacitors), so every row without its own corner list runs there in CI. The figures below were first taken on the schematics, one run each with `signoff sim --corner`.

| Bench | ss_lowrc | ff_highrc |
|---|---|---|
| cal | code 11, error +0.26%, lock 102.5 us | code 50, error +0.004%, lock 102.5 us |
| stb | margins 75.4 and 76.6 deg (86 and 79 kHz) | margins 77.9 and 78.9 deg (39 and 36 kHz) |
| startup, 5 samples | 100% for both cores | 100% for both cores (after the trim leg fix) |
| tc | 55.6 ppm/C, untrimmed +19.8% | 586 ppm/C, untrimmed -12.2% |
| line | 0.83 %/V | 0.19 %/V |

The tempco of 586 ppm/C at ff_highrc was not the circuit's. The sweep lay between 1.998 and 2.001 uA except at 45, 50 and 55 C, where three operating points had failed gmin and source stepping. On the extracted core, after the trim leg fix, the same bench gives 29.6 ppm/C at ff_highrc and 40.8 ppm/C at ss_lowrc, with codes 51 and 11 and untrimmed outputs of -12.9% and +19.4% (signoff sim, extracted). The untrimmed output misses the stretch row at both crossings. Code 11 at ss_lowrc is the nearest to an end of the range.

The settle bench (msb_settle) gave 0 to 0.0002% at all five corners on the schematics, the largest at ss_cold.

The fs crossings (fs, 1.7 V, -40 C and fs, 1.95 V, 125 C) are now corners of the sign-off configuration, fs_cold and fs_hot, with the mismatch rows of tempco, code and calibrated error (section Op-amp bias and loop gain).

The other crossings that the supply and temperature ranges allow were run with `make crossings` on the circuit of commit 7444d7c (scripts/crossings.toml: cal, stb, startup, offset and tc, eight fixed-seed samples where a bench has mismatch, core extracted, 11.8 minutes on 8 cores). They are the slow corner at the high supply and the fast corner at the low supply, each with its sign-off resistor corner, and both skewed processes at both temperature ends and both supplies with typical passives. Every binding row held. The untrimmed stretch row misses at ss_cold_hv (-11.2%) and ff_hot_lv (+18.0%), as at ss_cold and ff_hot. We did not run tt at the supply and temperature ends, the skewed processes with the resistor corners, nor the line, settle, sleep, model and ripple benches at these crossings.

| Crossing | cal code, error | cal over 8 samples | tc, tempco | tc over 8 samples, mean + 3 sigma | tc code, mean ± 3 sigma | stb margins | start-up, least | comparator offset |
|---|---|---|---|---|---|---|---|---|
| ss, 1.95 V, -40 C, res high (ss_cold_hv) | 48, -0.18% | -0.36 to +0.39% | 24.7 ppm/C | 44.7 ppm/C | 44.3 to 53.2 | 72.3, 73.4 deg | 100% | -0.30 to -0.07% |
| ff, 1.7 V, 125 C, res low (ff_hot_lv) | 13, +0.66% | -0.08 to +0.49% | 19.7 ppm/C | 54.2 ppm/C | 9.6 to 15.9 | 74.3, 75.3 deg | 100% | -0.29 to -0.12% |
| sf, 1.7 V, -40 C (sf_cold) | 34, +0.35% | -0.30 to +0.38% | 23.4 ppm/C | 62.5 ppm/C | 30.1 to 37.6 | 73.0, 73.6 deg | 100% | -0.29 to -0.06% |
| sf, 1.95 V, -40 C (sf_cold_hv) | 33, -0.29% | -0.18 to +0.51% | 21.4 ppm/C | 58.8 ppm/C | 29.3 to 38.2 | 73.0, 73.6 deg | 100% | -0.29 to -0.06% |
| sf, 1.95 V, 125 C (sf_hot) | 34, +0.53% | +0.04 to +0.53% | 21.4 ppm/C | 58.1 ppm/C | 30.6 to 36.9 | 74.6, 75.6 deg | 100% | -0.29 to -0.11% |
| sf, 1.7 V, 125 C (sf_hot_lv) | 34, +0.44% | -0.04 to +0.44% | 23.4 ppm/C | 61.9 ppm/C | 30.6 to 36.9 | 74.6, 75.6 deg | 100% | -0.29 to -0.12% |
| fs, 1.95 V, -40 C (fs_cold_hv) | 26, -0.003% | -0.24 to +0.49% | 40.9 ppm/C | 75.0 ppm/C | 22.6 to 30.4 | 72.2, 72.8 deg | 100% | -0.30 to -0.07% |
| fs, 1.7 V, 125 C (fs_hot_lv) | 27, +0.05% | -0.09 to +0.64% | 38.5 ppm/C | 72.4 ppm/C | 24.7 to 30.3 | 74.0, 75.0 deg | 100% | -0.30 to -0.14% |

The calibrated error over samples is taken from the least and greatest output of the eight cal runs against 2.0 uA. The start-up figure is the least share over eight samples of both cores after the worst ramp (99.995% at fs_hot_lv). The largest calibrated error of any crossing is +0.66% at ff_hot_lv (code 13).

After the shield, the gate lines' wiring and the one-period window, the same crossings were run again with the psrr bench added (`signoff sim scripts/crossings.toml cal stb startup offset tc psrr --corner ... --samples 8 -j 6` at bce7b6c, extracted core). Every binding row and psrr_decision held. The cal bench locked 49, 13, 34, 34, 34, 34, 26 and 27 with errors of -0.24 to +0.58% (ff_hot_lv) and the lock at 132.5 us, the tempco was 20.4 to 32.3 ppm/C and at most 70.6 ppm/C at mean + 3 sigma of 8 samples (fs_hot_lv), the margins 73.2 degrees or more, the start-up 99.995% or more and the comparator offset -0.29 to -0.07%. psrr_decision lay between -24.7 dB (sf_cold, -24.6 dB at the worst of its 8 samples) and -27.3 dB (ff_hot_lv). The untrimmed stretch row missed at ss_cold_hv (-11.4%) and ff_hot_lv (+18.0%), as before.

## Op-amp bias and loop gain

The tempco under mismatch at the fs crossings was far wider than at the other corners. Over 16 fixed-seed samples at fs, 1.7 V and -40 C the tc bench gave 141 ppm/C at mean + 3 sigma with a sigma of 30 ppm/C, and 134 ppm/C on a second draw (seed 2). At fs, 1.95 V and 125 C it gave 126 and 104 ppm/C on the same draws, against 47 to 53 ppm/C at tt, ss_cold and ff_hot. The bad samples were flat to 95 C and then fell by up to 1.3% at 125 C. Probing one of them (sample 1 of the default draw, extracted, -40 to 125 C at its locked code) showed both loops losing their inputs at the hot end: node B minus node A moved by 1.2 mV in core_up and 2.1 mV in core_dn between 80 and 120 C, against microvolts below 80 C.

The cause was the op-amp's cascode bias. vbc was a W=1 L=10 diode stacked on the sink diode vbn, so the folding nodes sat at vbn plus the difference of two gate voltages, 0.51 to 0.77 V. That is above the loads' diode voltage at every corner, and the folding cascodes ran in triode with 1 to 50 mV across them at 27 C (46 mV at ff, 1.7 V, 125 C). The folding node then followed the load diode, which rises with temperature, while the input pair's source falls with node B. At fs and 125 C the input pair had 66 mV of VSD left (schematic, nominal), at the edge of weak-inversion saturation, so the loop gain fell and each sample's own offsets were no longer held.

The same bias set the loop gain. Without working cascodes the op-amp was a folded stage loaded by its sinks and loads, and the loop gain at DC was about 50 dB wherever the cascodes were in triode and the pair saturated (the cold corners), 33.6 dB at ff, 1.7 V and 125 C, where both the pair (123 mV) and the cascodes (46 mV) were squeezed, and 67 dB at ff_hot only because 1.95 V lifted the load diode enough to saturate the cascodes. The same squeeze at the ripple's troughs was a candidate for the shift under supply ripple, which is treated below.

The cascode gate now comes from its own weak diode to ground (W=0.5 L=20, 0.15 uA from three more core units), and the sink diode takes the six units of bias current alone. The folding nodes rest at 0.16 to 0.27 V at every corner and crossing, the cascodes have 0.30 V or more, and the input pair 0.55 V or more (scratch probes of the schematic over -40 to 125 C at tt, ss_cold, ff_hot, ss_lowrc, ff_highrc, fs and sf at both supplies). Once the pair's well was tied to tail for the supply ripple, the pair kept 0.35 V or more in the same probes. A W=0.42 diode failed to converge at ss with high resistors at -35 C, so W=0.5 was taken. In the layout the diode's gate joins its drain on metal1, because at W=0.5 its two vias would sit closer than their spacing. jacur_core signs off again (DRC 0, LVS match).

Loop gain at DC and phase margin (stb bench, extracted core, `signoff sim scripts/crossings.toml stb --corner ...`). "Before" is the last signed-off layout, "now" the merged circuit at commit 7444d7c, with the cascode bias above and the input pair's well on tail (section Supply ripple).

| Corner | Loop gain before, core_dn / core_up | Loop gain now | Phase margin now | Folding cascode VDS before / now | Input pair VSD before / now |
|---|---|---|---|---|---|
| tt | 50.0 / 50.2 dB | 76.3 / 76.4 dB | 73.9 / 74.7 deg | 11 / 513 mV | 426 / 772 mV |
| ss_cold | 49.5 / 49.5 dB | 76.9 / 76.9 dB | 72.3 / 73.3 deg | 1 / 342 mV | 827 / 1075 mV |
| ff_hot | 66.8 / 67.1 dB | 74.2 / 74.1 dB | 74.3 / 75.3 deg | 278 / 768 mV | 143 / 395 mV |
| ss_lowrc | 49.7 / 49.6 dB | 77.1 / 77.0 dB | 72.0 / 73.1 deg | 1 / 304 mV | 865 / 1081 mV |
| ff_highrc | 47.6 / 48.9 dB | 73.6 / 73.5 dB | 74.8 / 75.6 deg | 95 / 569 mV | 115 / 381 mV |
| fs_cold | 49.9 / 50.1 dB | 77.1 / 77.3 dB | 72.2 / 72.7 deg | 1 / 374 mV | 624 / 873 mV |
| fs_hot | 52.9 / 53.4 dB | 75.3 / 75.2 dB | 74.0 / 75.0 deg | 280 / 800 mV | 82 / 352 mV |
| ff_hot_lv (crossing) | 33.6 / 34.3 dB | 73.9 / 73.9 dB | 74.3 / 75.3 deg | 46 / 520 mV | 123 / 396 mV |

The voltages are core_dn's op-amp at the stb bench's operating point (extracted, 27 C for tt and the corner's temperature elsewhere). Every device of the op-amp now saturates at every corner, and the loop gain moves by 3.5 dB over them. The output node sees the uncascoded PMOS load beside the cascoded sink, and we did not separate their shares further. Before the fix the first thing to give was the cascode, and at ff, 1.7 V and 125 C the input pair as well.

The higher loop gain exposed a numerical fault in the trim search. Each of the SAR's trials is an operating point that starts from the last one, and at ngspice's default reltol of 1e-3 Newton stopped with a core's nodes A and B up to 4 mV apart and both cores 1 to 2% low. In one fs_cold sample that let code 30 pass with the output 3.9% above the reference. With reltol = 1e-4 in the trim rig, every trial of that sample gives the same cores as the output's own operating point (1e-5 and 1e-6 gave the same figures). The cal deck's transient gave the same code and error at tt and fs_cold with reltol at 1e-3 and at 1e-5, so the option is set in the trim rig alone.

Tempco under mismatch with the new bias, 16 samples, extracted core (`signoff sim signoff/jacur.toml tc --corner ... --samples 16`, and `--seed 2` for the second draw):

| Corner | Draw | Mean + 3 sigma before | Now | Sigma before / now | Slope sigma now |
|---|---|---|---|---|---|
| fs_cold | default | 141.0 ppm/C | 70.2 ppm/C | 30.2 / 10.3 ppm/C | 11.8 ppm/C |
| fs_hot | default | 125.9 ppm/C | 74.3 ppm/C | 27.2 / 11.0 ppm/C | 12.0 ppm/C |
| fs_cold | seed 2 | 134.4 ppm/C | 84.4 ppm/C | 32.4 / 14.4 ppm/C | 15.9 ppm/C |
| fs_hot | seed 2 | 104.1 ppm/C | 88.2 ppm/C | 23.4 / 15.1 ppm/C | 16.1 ppm/C |
| tt | default | 53.4 ppm/C | 41.1 ppm/C | 9.6 / 5.5 ppm/C | 12.5 ppm/C |
| ss_cold | default | 52.3 ppm/C | 39.2 ppm/C | 8.6 / 4.3 ppm/C | 12.8 ppm/C |
| ff_hot | default | 46.6 ppm/C | 41.1 ppm/C | 7.4 / 6.7 ppm/C | 12.2 ppm/C |

The "before" figures at tt, ss_cold and ff_hot are those of the last sign-off run in CI; those at fs were run on the last signed-off layout here. The slope sigma is that of a straight line fitted through each sample's sweep. In these runs it is 12 to 16 ppm/C at every corner, so the samples spread alike. The box figure still spreads more at fs because fs has its own nominal slope of -22 to -25 ppm/C (core_up's current falls 0.57% over the range there, against a U-shaped 0.2% at tt), and a sample's slope adds to it one for one, where near zero slope the box is set by the curvature. sf has the mirror image, +20 to +23 ppm/C (make crossings below), so the nominal slope follows the skew between NMOS and PMOS and no a:b weighting removes it. At fs the sweep also falls by about 0.3% between 95 and 125 C in the output path (section Extraction against the schematic), which adds to a negative slope and partly cancels a positive one. That is why the nominal box is 39 to 41 ppm/C at fs against 21 to 23 ppm/C at sf.

The sign-off run at commit 2fa6f04 (below, and the README) draws other values for the same seeds, because the pair's well tie changed the extracted netlist's device order. There the slope sigma is 21 to 22 ppm/C at all five mismatch corners, and the tempco at mean + 3 sigma is 71.3, 65.3 and 55.1 ppm/C at tt, ss_cold and ff_hot and 99.1 and 102.1 ppm/C at fs_cold and fs_hot. The well tie itself does not move the spread: the tc bench on the schematics, whose device order is the same with and without it, gave 49.55 and 49.70 ppm/C at tt at mean + 3 sigma over the same 16 samples, with a slope sigma of 20.0 and 20.1 ppm/C (`signoff sim signoff/jacur.toml tc --corner tt --samples 16 --schematic`, at commits 05681da and 2fa6f04). A slope sigma taken from 16 samples therefore moves by a factor of about 1.8 from one draw to another here, and the fs rows keep about half of their 200 ppm/C limit on every draw run so far.

## Extraction against the schematic

At tt the extracted core gives a tempco of 22.7 ppm/C at the output against 9.6 ppm/C on the schematic (tc bench). The two cores and their sum agree within 1 ppm/C (scratch, core alone). The difference is at the hot end: the extracted output falls by 0.35% from 95 to 125 C, the schematic's by 0.04%. The drawn source and drain regions are larger than the schematic's estimate of W times 0.29 um, and the node between the output diode and its cascodes (out_low) carries 104 um² of p+ diffusion in the n-well with 860 um of edge, against 51 um² and 422 um in the schematic. Its junction leakage at 125 C enters out_low and so takes current from the output diode. Removing that extra diffusion from the extracted netlist brought the ratio of output to sum back to the schematic's drift (scratch). Drawing the output diode and its cascode as stacked devices with shared diffusion would cut it. It is left as it is, because 22.7 ppm/C meets both the 200 ppm/C row and the 60 ppm/C stretch row.

## Calibration rig

The cal, ripple_cal and ripple_lock decks share benches/cal_rig.spice, and cal_mismatch reaches it through cal.sp. The rig holds the controls (clock, rst_n and cal_req through 1 kohm, driven from the parameter vdd), the half-supply node, the reference's Norton model and the load (1 kohm sense and a diode-connected nfet). Each deck keeps its own supply source, shaped as that deck needs, and its own DUT line, so a deck can name another top level. The top level is now jacur_analog (cores, trim, comparator and gate drivers, in their former order) inside jacur, which adds the d_cosim SAR.

benches/cal_readout.spice puts the locked code on node trim_code as a behavioural voltage, each bit against half the supply, so a deck reads the code with one measure. It is included after the DUT line. Placed ahead of the DUT, its nodes were numbered before the circuit's, and the cal transient at tt took 4270 time points instead of 4267.

The change was checked by running cal at the seven corners, cal_mismatch at tt, ss_cold, ff_hot, fs_cold and fs_hot with 16 samples, ripple_cal's four rows at tt and ripple_lock at tt and ss_cold, at 94f53f4 and at 5f8475e (`signoff sim signoff/jacur.toml BENCH --corner ... -j 3`, core extracted). Every printed figure is equal, and so are the rows' verdicts and statistics. The seven nominal cal runs give waveforms equal to the last bit. Under mismatch the readout still moves the transient's steps slightly: 21 of the 80 cal_mismatch runs differ in their waveforms and 4 of them by a few time points, with no printed figure moved. With the readout taken out, the split top level gave tt sample 6, one of those 4, equal to the last bit (scratch).

## Real-number model

The model bench (benches/model_bench.py) simulates the blocks at the corner through signoff, with the core extracted and the trim array and comparator as schematics. It writes the model's parameters and runs model/jacur_model.sv in Icarus. It then checks the model against two transistor runs:

- The cal deck's own transient (benches/cal.sp, whole circuit with the d_cosim SAR, run by the bench in its own folder) gives the calibrated output that model.error_pct is taken against.
- The output at the search's code from -40 to 125 C in 5 C steps, the tc bench's sweep, gives model.tc_error_pct, the signed worst of the model against the transistors in % of the transistors' output. The cores' cubics are fitted to the core currents of the same sweep, but the trim's weights and their drift come from other runs.

The comparator's offset comes from timed decisions. At the search's code, a test current into icmp is bisected over twelve short transients (7 pA at the end). Each transient starts at the operating point with eq low, raises eq for 5 us and reads cmp 5 us after eq falls, as the SAR does in a trial. Each trim weight (base, binary legs, half unit, output path) drifts as a cubic about the corner's temperature, fitted to sweeps at codes 0 and 63 every 15 C and held to the value measured there. The six binary legs share one drift. At tt their own drifts at 125 C lie between -0.16% (leg 0) and -0.31% (leg 5) (scratch sweeps), so the shared one moves the output by about 1e-5.

Results of `signoff sim signoff/jacur.toml model --corner CORNER --out /tmp/model_runs/v2_CORNER` at commit 3e53e14, one corner a run, core extracted. The code of the search is the operating-point search of the tc bench. The time is the user CPU time of signoff sim, with three runs at once.

| Corner | Model code | Whole-circuit code | Search code | model.error_pct | model.tc_error_pct | CPU time |
|---|---|---|---|---|---|---|
| tt | 30 | 30 | 30 | -0.0012 | -0.041 | 115 s |
| ss_cold | 49 | 49 | 48 | -0.0016 | -0.048 | 123 s |
| ff_hot | 12 | 12 | 12 | -0.0009 | -0.043 | 115 s |
| ss_lowrc | 11 | 11 | 11 | -0.0012 | -0.037 | 125 s |
| ff_highrc | 51 | 51 | 51 | -0.0012 | -0.063 | 126 s |

The nominal runs of the `make model` command at commit 98b6bda (tt, ss_cold, ff_hot) and runs at ss_lowrc and ff_highrc at commit 53c327c gave the same figures. The bench took 42 s at tt before these changes. About 18 s of each run is signoff's own preparation. The blocks deck takes 75 s at tt (operating points 10 s, the trip's transients 37 s, the temperature sweeps 28 s) and the cal transient 22 s. The bench compares with the whole circuit at the nominal corners only, and leaves error_pct out of the mismatch samples that `make model` runs.

Failures met on the way:

- The comparator's trip point was first read from a 113-point dc sweep of a test current at the locked code, and the bench took 4.3 minutes at tt. A bisection of twelve operating points over the same range (7 pA, 4 ppm of the reference, at the end) takes the bench to 38 s, with the same code and an offset within 0.005% of the reference.
- At ss_cold the model locked code 49 where the operating-point search locked 48, an error of 0.68% (inside the 1% row, but one whole code). The transistors' trial at code 49 lies only 1.5e-5 of the reference above the trip, while the cubic fitted through the whole core sweep about 27 C missed the cores' currents at -40 C by 1e-4. The expansion is now taken about the corner's own temperature and passes through the cores' currents measured there, so the fit's residual only acts away from the calibration temperature. All three corners then lock the transistors' code, with errors of 0, -0.0006 and -0.0002% (signoff sim of the model bench at tt, ss_cold and ff_hot).
- The sign-off options now select KLU, which gave the same figures as the sparse solver in the model bench at tt and ss_cold, about 20% faster. ngspice refuses .noise under KLU ("not (yet) supported"), so benches/noise.sp selects the sparse solver itself.
- **The model missed the whole circuit's code at ss_cold.** Against the cal deck's transient the model locked 48 where the whole circuit locked 49, 0.69% apart, and the operating-point trials lock 48 as well. The static trip at code 48 lay 1.5e-5 of the reference below the code-49 current, and a decision made 5 us after eq falls trips about 5e-5 higher. With the timed trip the model locks 49, and the trip lies 3.5e-5 of the reference above the code-49 current (v2_ss_cold). At tt the timed and static trips differ by 35 ppm, and no corner's code depends on it.
- **The model's output over temperature missed by up to 0.35%.** The trim's weights were taken at the corner's temperature only, and every weight falls by about 0.3% between 95 and 125 C at tt and at ff_highrc (scratch sweeps of the blocks). That is what the leakage at the output diode's drain (Extraction against the schematic) would do, but its cause was not examined further. At ff_highrc, calibrated at 125 C, the model was therefore 0.35% off at -40 C. With the drifts the worst is -0.063% at ff_highrc, most of it the cubic's residual on that steep hot end (weight_residual_pct 0.079).
- **The cal deck lost its SAR inside the model bench.** The first run read the top level through its .include, where signoff does not replace $ROOT, so d_cosim could not load $ROOT/build/cosim/jacur_sar.so, no code was locked and the lock_s measure failed (v1_tt). The bench now writes the top level into its deck with $ROOT replaced, and drops the deck's schematic core, which the netlist brings as extracted.
- **Leg currents had six digits.** The blocks deck echoed its currents, which ngspice prints to six digits, so each weight was known to 1e-5 of itself, the size of the ss_cold margin above. The bench now writes each operating point with wrdata (nine digits). The DNL at tt moved from 0.0066 to 0.0068 LSB.
- **Temperature sweeps were slow under signoff.** With signoff's start-up file (ngbehavior=hsa) every point of a dc temperature sweep went through dynamic gmin stepping, about 0.4 s a point on the extracted core, where the same deck run without that file stepped once a sweep. The first drift sweeps at all seven leg codes took the blocks deck to 100 s at tt (v1_tt). Sweeping codes 0 and 63 in each path, with one drift for all binary legs, took it to 75 s. A maximum step of 50 ns in place of 20 ns in the trip's transients moved the trip by one bisection step (3.4 ppm) and saved nothing (v3_tt), so the step stays at 20 ns.
- **Mismatch samples compared two different parts.** The cal deck's device list differs from the blocks deck's, so ngspice draws another part for the same seed. Two samples at tt gave model codes 27 and 30 against 29 in both cal runs, with errors of +0.08 and +0.11% that only look small (v3_tt_s2, `--samples 2`). The bench now reads the mismatch switch in the header and leaves the whole circuit out of mismatch samples (v4_tt_s2).
- **The first timed transients began with a step on eq.** ngspice takes a source's dc value for the transient's operating point ("veq: dc value used for op instead of transient time=0 value"), so a pwl that began at vdd started the run with eq low and stepped it high at once. The rig's eq source now starts at its dc value of 0 and rises over 20 ns.


### The model checked where it is used

model_tc_agreement compared the model with the transistors' sweep at the temperatures to which each core's cubic had been fitted, and at the locked code alone, so it checked the output path's drift but not the cubics between their fit points. The cubics of both cores and the four trim drifts are now fitted every 10 C from -37.5 to 122.5 C, and the model is compared every 5 C from -40 to 125 C, at the locked code and one code either side (clamped to 0 and 63). No compared temperature was used by a fit, both ends are compared, and the fit stops 2.5 C short of each end. The cores' currents are taken from the output's drift sweep at code 0; their copies do not move with the code or with cal (the four sweeps agree to 1e-10 at tt). At the corner's own temperature the cores' expansion still passes through the measured currents. model.tc_error_pct is the signed worst over all those points, and the bench also prints tc_error_locked_pct, the same figure at the locked code alone, which no row judges. model.error_pct and model.dnl_lsb did not change at any corner.

| Corner | Old tc_error_pct (f5b80b1) | New (model-check branch, before the shield) | Where | Sign-off run at ea817f7 |
|---|---|---|---|---|
| tt | -0.0420% | +0.0578% | 125 C, code 30 | +0.0475% |
| ss_cold | -0.0481% | +0.0764% | 125 C, code 48 | +0.0638% |
| ff_hot | -0.0434% | -0.0414% | 110 C, code 12 | -0.0341% |
| ss_lowrc | -0.0364% | +0.0487% | 125 C, code 12 | +0.0392% |
| ff_highrc | -0.0637% | -0.0619% | 110 C, code 52 | -0.0522% |
| fs_cold | -0.0418% | +0.0595% | 125 C, code 26 | +0.0486% |
| fs_hot | -0.0505% | -0.0492% | 110 C, code 28 | -0.0408% |

Where the calibration is cold or at tt, the worst point is now at 125 C, 2.5 C past the fit's last point on the steep hot end where every trim weight falls. Away from the ends the worst is -0.023 to -0.033%, at 105 C. At the hot corners the expansion is pinned at 125 C and the worst lies at 110 C, between fit points. The neighbouring codes differ from the locked code by at most 0.0014%. The middle column comes from `signoff sim signoff/jacur.toml model --corner CORNER` on the branch that made the change, before the shield and the SAR change were merged, and the last from the sign-off run.

The fit's grid costs 88 more sweep points (two neighbouring codes of 34 points each, and 17 points instead of 12 in each of the four drift sweeps, about 0.4 s a point), and the timed trip's transients now last 15.2 us for the one-period window. The blocks deck takes 163 s at tt and the whole model bench 204 s, of which signoff's own preparation is about 18 s (`signoff sim signoff/jacur.toml model --corner tt` alone on an idle machine, at ea817f7).

Failure met on the way: the neighbouring-code sweeps first stopped with "&near: no such variable" after the first sweep. A vector made after the first analysis lives in that analysis's plot, and each new dc sweep hides it. It is now declared at the top of the control block, with the bisection's vectors, which sit in the constants plot.

`make model` on the present circuit (at 5025122, 80 block simulations with 16 fixed-seed samples a corner and 1000 model parts a corner, 1962 s on 8 cores, against 23 minutes at 2fa6f04) gives a calibrated error over -40 to 125 C of -0.93 to +1.50% at mean ± 3 sigma (fs_cold and fs_hot), and locked codes of 10.3 to 52.6. Each model run now takes about 200 s, because of the fit's grid, the neighbouring codes and the longer timed trip.

### A shorter fault stage

The fault trim_msb_short reran the whole model bench (block simulations, timed trip, temperature sweeps, the cal transient and the model) at seven corners, so the fault stage took 8 to 13 minutes of CI. It now names trim_dnl_legs, the row of a short command bench, trim_legs (`benches/model_bench.py weights`), which runs the model bench's leg operating points with the same lines (codes 0, 1, 2, 4, 8, 16 and 32 with cal high, and the output at codes 0 and 63 with cal low) and prints dnl_lsb through the same weight and DNL functions that the model's parameters come from. At every corner its figure equals model.dnl_lsb, and trim_dnl stays on the model bench. The fault still moves a figure of the model, the DNL of its leg weights (-1 to -0.992 LSB against ±0.5).

| Fault | Row | Before | After |
|---|---|---|---|
| opamp_inputs_swapped | sleep_current, tt | 26 s, 195.8 uA | 28 to 33 s, 195.8 uA |
| sar_comparator_sense | logic_failures | 1 s, 3150 failures | 1 to 2 s, 3150 failures |
| trim_msb_short | trim_dnl, then trim_dnl_legs, seven corners | 826 s | 61 to 76 s |

Each fault ran at -j 1, which is what signoff gives each of three faults under -j 3, on the branch that made the change. In the sign-off run at ea817f7 the fault stage took 50 s and caught all three. `signoff run --only faults` cannot time the stage on its own: with no spec results to compare against, it first reruns every row on a clean copy at one core under -j 3, which hit signoff's 60-minute time-out. The fault patches were regenerated against the present sources, because the SAR's patch applied only with fuzz after the RTL change.

## Supply ripple

The ripple benches add a sine of 50 mV amplitude (100 mV peak to peak) at 1 MHz in series with the supply ramp. benches/ripple_cal.sp keeps it on from the start of the ramp through the calibration and stops it at 114 us, on a zero crossing, with a second source that adds the same sine inverted from there. benches/ripple_lock.sp calibrates on a quiet supply and starts the ripple at 114 us. Each deck takes the locked output's mean over ten whole periods with ripple and over ten periods on the quiet supply, at the same code, and gives their difference (shift_pct) and the error on the quiet supply against the reference source's 2.0 uA (error_pct). A deck fails when any of its measures fails or when the code differs between the two windows.

- The windows start 1.5 us after the lock and 20 us after the ripple starts or stops. With the ripple switched on at a fixed code, the output's mean settled with a time constant of about 3 us and was within 0.1% of its final shift after 20 us (scratch, locked path, schematic core, tt).
- The step is 25 ns, 40 points a period. The shift read 5% larger at 50 ns than at 10 ns, and 0.3% larger at 20 ns (same scratch deck).
- The 1 MHz ripple is a whole multiple of the 100 kHz clock and starts with it, so every clock edge and every comparator decision falls at the same phase of the ripple. Ripple that is not locked to the clock, or at other frequencies, was not run.
- The trip points quoted below come from a bisection of a test current drawn from icmp at a fixed code, eight timed decisions from an equalised start after a trial 25% low, as in the offset bench (scratch, core, trim array at code 30 and comparator, tt). Its resolution is 0.016% of 2.0 uA.

Three failures were met on the way.

- **The op-amp input pair's well rectified the ripple.** The first runs gave a shift of -1.05% in both decks at tt, and a quiet error of -0.52% at code 29 after a calibration under ripple, where the quiet calibration locked code 30 (`signoff sim signoff/jacur.toml ripple_cal ripple_lock --corner tt`, extracted core). With the code fixed and the output steered to its load, the ripple moved the first core's current by -0.98%, the second's by -1.08% and the output by -1.04% (scratch, tt, extracted), so the shift came from the cores. The gate lines followed vdd to within 1.8 mV peak to peak (vgp1, vgp2) and 2.5 mV (vgo), but nodes A and B of the first core carried 32 and 53 mV peak to peak. Each op-amp's low-VT input pair had its n-well on vdd, and the gate-to-well capacitance of its two W=28 L=14 devices a side coupled the supply into nodes A and B. Node B has the higher impedance, so the two nodes carried different ripple, and the weak-inversion diodes under them rectified it differently, which moved the PTAT balance. On the schematic core the output's shift was -0.80%. It fell to -0.002% with the pair's well on a quiet supply and to +0.01% with the well tied to tail (scratch, tt). Each half of the pair now sits in its own well tied to tail through its guard ring, in the schematic and in the layout.
- **The pair then left saturation at ff and 125 C.** Without the body effect the pair's common source (tail) fell by 0.1 to 0.15 V, and at ff_hot and ff_highrc it sat only 20 mV above the folding nodes (operating points, schematic core). The folding nodes sat at 0.70 to 0.74 V, set through the folding cascodes by the long W=1 L=10 device under vbc, which had been chosen to keep the sinks saturated. The cal bench at ff_highrc locked code 47 with an error of -2.19% (`signoff sim signoff/jacur.toml cal --corner ff_highrc`, extracted). The device under vbc is now a low-VT W=8 L=1 device. The folding nodes then sit at 0.39 to 0.49 V, the pair keeps at least 0.21 V of VSD and the sinks at least 0.39 V at the five corners (operating points, schematic core), and the cascodes run saturated at tt and ff, which raised each loop's DC gain at tt from 50 to 77 dB (stb bench, extracted). This change and the one in the section on the op-amp's bias were made apart on the same line. In the merged circuit the cascode gate comes from its own weak diode to ground, as described there, because with the pair's well on tail it still leaves the pair 0.35 V or more, the cascodes 0.30 V or more and the folding nodes at 0.16 to 0.27 V at every corner and crossing, fs and sf at both supplies included (scratch probes of the merged schematic over -40 to 125 C), where the low-VT device had been run at five corners only.
- **The comparator's clamp rectified the ripple.** After the core fixes the shifts were at most 0.03% at tt, but a calibration under ripple still locked lower codes than a quiet one: 28 against 30 at tt (quiet error -1.31%), 46 against 49 at ss_cold and 9 against 11 at ss_lowrc (-1.70% and -1.85%), all before the bias change, and 11 against 12 at ff_hot and 49 against 51 at ff_highrc after it (-1.09% and -1.47%) (signoff sim of ripple_cal and ripple_lock, extracted). At a fixed code the comparator's trip point moved from -0.26% on a quiet supply to +1.20% under ripple (scratch search above, extracted core). Near balance the first inverter's trip point moves with the supply while icmp does not follow it, so n1 swung between 0.57 and 1.39 V every period with icmp near 0.71 V, cmp toggled at 1 MHz, and the clamp MKD conducted on the peaks and pumped charge into icmp. With both clamps removed the trip point moved by only -0.02%, but the clamps keep the next decision from starting at a rail. Capacitors of 10 pF from vgo and 3 pF from vco to vdd cut the move only to 0.98%, and 1 pF from n1 to ground to 0.81%. A MIM capacitor of 0.3 pF across the first stage (n1 to icmp) holds icmp on the stage's trip point at 1 MHz and leaves the decision's 5 us integration of the difference current unchanged. Near balance under ripple n1 then stays within 0.69 to 0.77 V, the move is -0.05%, and the quiet trip point stays at -0.26% (same search, extracted core).

The comparator and the trim array are schematics, so the last fix has no layout yet. With the well on tail, the diode-to-ground cascode bias and the comparator's capacitor, both decks give the figures below at all seven corners (`signoff sim signoff/jacur.toml ripple_cal ripple_lock cal --corner tt,ss_cold,ff_hot,ss_lowrc,ff_highrc,fs_cold,fs_hot -j 8` at commit 7444d7c, core extracted, trim array and comparator schematic). The code under ripple equals the quiet cal bench's code at every corner except ss_cold, where it is one higher, so the comparator path still moves by a fraction of a code there.

| Corner | ripple_cal code | ripple_cal shift | Quiet error after ripple_cal | ripple_lock code | ripple_lock shift | cal bench code, error |
|---|---|---|---|---|---|---|
| tt | 30 | -0.006% | +0.27% | 30 | -0.005% | 30, +0.27% |
| ss_cold | 49 | +0.005% | +0.38% | 48 | +0.008% | 48, -0.30% |
| ff_hot | 12 | -0.005% | -0.18% | 12 | -0.004% | 12, -0.18% |
| ss_lowrc | 11 | +0.016% | +0.05% | 11 | +0.017% | 11, +0.05% |
| ff_highrc | 51 | -0.004% | -0.12% | 51 | -0.003% | 51, -0.12% |
| fs_cold | 26 | -0.002% | -0.12% | 26 | -0.001% | 26, -0.12% |
| fs_hot | 27 | -0.004% | +0.13% | 27 | -0.003% | 27, +0.13% |

Each deck runs 144 us with the d_cosim SAR. The CPU times below (user plus system) come from rerunning the run folders of that command by hand under /usr/bin/time, one run a core on this machine, and gave the same figures. The two benches add about 6 CPU minutes to a sign-off run.

| Deck | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| ripple_cal | 40.7 s | 44.2 s | 32.2 s | 37.3 s | 37.5 s |
| ripple_lock | 33.8 s | 36.1 s | 32.0 s | 36.7 s | 35.0 s |

The other benches were run again on the intermediate circuit with the low-VT cascode bias (commit d19b2a8), one configuration run each on the extracted core (`signoff sim signoff/jacur.toml BENCH --corner ...`). Every row they feed was met. The merged circuit's figures are those of the sign-off run in the README.

| Bench | Corners | After the changes | Before (sign-off run at f781bf9) |
|---|---|---|---|
| cal | five | codes 30, 48, 12, 11, 51; -0.31 to +0.27% | -0.18 to +0.36% |
| tc | tt, with 16 samples | 22.7 ppm/C, 38.8 ppm/C at mean + 3 sigma | 22.6 ppm/C |
| line | five | 0.40 %/V at tt, at most 0.53 %/V (ss_cold) | at most 0.64 %/V (ss_lowrc) |
| stb | five | margins 72.4 to 75.7 deg, DC loop gain 50.6 to 77.3 dB | 71.2 to 75.7 deg |
| sleep | tt | 15.58 uA | 15.59 uA |
| settle | five | at most 0.0005% | at most 0.0016% |
| offset | five, 20 samples | -0.34 to -0.07%, none unresolved | -0.33 to -0.09% |
| startup | five, 5 samples | at least 99.996% | at least 99.98% |
| cal_mismatch | tt, ss_cold, ff_hot, 16 samples | codes 10.3 to 52.2 and errors -0.70 to +1.07% at mean and 3 sigma | codes 9.9 to 51.8, errors -0.70 to +1.09% |
| model | tt, ss_cold, ff_hot | model against transistors -0.0003 to +0.0006%, DNL at most 0.0094 LSB | -0.0006 to +0.0003%, 0.0066 LSB |

`signoff run signoff/jacur_core.toml` gives SIGNOFF PASS for the changed layout (DRC 0 in KLayout and Magic, LVS match, area 153,210 um²). Every planted fault's patch still applies. With opamp_inputs_swapped applied to a copy of the tree, the sleep bench gives 198 uA at tt against the 23 uA row (signoff sim, extracted), so the fault is still caught. A full `signoff run signoff/jacur.toml -j 3` at commit d19b2a8 then gave SIGNOFF PASS, with every row met except the untrimmed stretch row, which gates nothing, and all three planted faults caught, in 21.5 minutes and 57 CPU minutes. The crossings of `make crossings`, `make model`'s histograms and the other plots of `make plots` were not run again.

The small-signal PSRR of the output (benches/psrr.sp, in the datasheet) runs under the sign-off options, KLU included; only .noise needs the sparse solver. It gives -8.9 dB at 1 MHz at tt (output change per volt relative to 2.0 uA) and cannot see the rectification above, which is why the ripple check is a transient.

## Supply rejection and the decision window

The ripple decks above ran 1 MHz locked to the clock, which sits in a null of the comparator's window. Run outside CI at other frequencies, 50 mV within 3% of the 100 kHz clock moved the code by one to three and left the quiet error after calibration at up to +2.3% (fs_cold). A decision integrates iout - iref from the fall of eq to the sample, so ripple of amplitude A moves it by up to A·|Y(f)|·|H(f)|, where Y is the output's supply rejection and H the window's response, |sin(pi f T)/(pi f T)| for a window of length T. The psrr bench now prints the largest |Y|·|H| from 10 kHz to 3 MHz, and the row psrr_decision holds it at -24 dB against 2.0 uA/V (0.33% for 50 mV) at every corner. The bench runs .ac at code 32 and takes Y as a share of the output's own current, because every path that moves the output scales with the trim units in use, and the mid code is up to 20% off 2.0 uA before the search.

### Where the supply entered

Scratch .ac probes of the circuit at f5b80b1 (extracted core, trim array and comparator as schematics, code 32): a zero-volt source in each branch that meets the sum node and the output diode's node, and the nodes' voltages. Currents are a share of their own DC current per volt of supply, voltages are volts per volt.

| Probe | tt, 10 kHz | tt, 100 kHz | fs_cold, 10 kHz | fs_cold, 100 kHz |
|---|---|---|---|---|
| output current | -21.3 dB | -6.1 dB | -21.2 dB | -4.8 dB |
| output diode's current, through its cascodes into vgo | -22.0 dB | -6.7 dB | -21.9 dB | -5.4 dB |
| NMOS copy's current out of vgo | -25.3 dB | -7.4 dB | -25.0 dB | -6.5 dB |
| first core's copy into the sum node (ia) | -40.3 dB | -22.3 dB | -41.0 dB | -22.1 dB |
| second core's copy into the sum node (ib) | -37.1 dB | -20.7 dB | -38.0 dB | -20.3 dB |
| sum node (isum) | -54.9 dB | -37.2 dB | -56.8 dB | -38.4 dB |
| vdd - vgo | -45.8 dB | -30.6 dB | -47.6 dB | -31.2 dB |
| vdd - vco | -38.3 dB | -22.9 dB | -38.8 dB | -23.1 dB |
| vdd - vgp1 | -64.6 dB | -48.4 dB | -66.2 dB | -49.6 dB |
| vdd - vgp2 | -61.1 dB | -45.7 dB | -63.3 dB | -46.7 dB |

The output followed the output diode's current, and that current followed the NMOS copy's, which moved 15 dB more than the cores' copies into the sum node. The output rose at 20 dB a decade up to about 50 kHz and then flattened, which is a current injected into vgo from a capacitance to ground against the diode's 14 uS, with the pole that the trim array's 40 pF of gate capacitance to vdd sets. About 0.5 pF did it. vgo was the drain of the copy's cascode, ten W=40 L=4 units (400 um of edge), whose gate-drain overlap and drain junction face the sum node and the substrate, and the extracted vgo ran 166 fF beside isum, 107 fF to vss, 51 fF to copy_low and 44 fF to sum_low. Each path was removed in turn in the extracted netlist (tt, 10 and 100 kHz):

- vgo's wiring to nets referred to ground removed: -25.8 and -11.2 dB (fs_cold -25.5 and -9.5 dB)
- the cascode's drain junctions removed: -22.2 and -7.2 dB
- the copy's gates held at the sum node's DC level: -26.1 and -9.4 dB. The copy's current out of vgo still moved by -24 dB at 50 kHz, about 180 fF of gate-drain overlap of the cascode alone.

The sum node moved about 10 dB more than the cores' currents explain because vgo drove it through the same overlap and the 166 fF of wiring, and the copy then returned that current into vgo. Capacitors of 10 to 20 pF from vgo to vdd did not help at 10 kHz, where 1/gm of the diode (70 kohm) is below their impedance.

### Fixes

- **A shield between the copy and vgo.** A W=20 L=1 NMOS in common gate now sits between the copy's cascodes and vgo, so only its own 20 um of edge faces vgo, and the cascodes' drain (copy_high) stays at 0.19 to 0.28 V. Its gate vsh comes from a weak W=0.5 L=20 diode fed by three of the first core's units (0.15 uA), like the op-amps' cascode bias. A gate on isum with a low-VT device left copy_high at 0.14 to 0.16 V, with the cascodes in triode, and a native device put it at 0.55 to 0.78 V, above vgo at the cold corners (scratch). The shield also holds the cascodes' drains still, so the line regulation fell from 0.40 to 0.21 %/V at tt and from 0.51 to 0.24 %/V at ss_cold (line bench, extracted). With the half-period window the built circuit then gave -16.9 (ss_lowrc) to -20.6 dB (ff_highrc) at the seven corners, against -7.3 to -10.9 dB before (psrr bench, extracted, at 7d2f4a5).
- **What was left came from the cores' gate lines.** Below the loops' crossover, a current that a capacitance to ground injects into vgp moves the branch current by that current over the op-amp's transconductance times the core's error gain, so it scales with the capacitance and a larger compensation capacitor does not remove it (20 pF more on each line moved the copies by 2.6 dB at 50 kHz, scratch). The extracted vgp1 and vgp2 carried 100 to 150 fF of wiring to nets referred to ground: each gate trunk ran one pitch from node A's trunk for the height of its column (46 and 73 fF), its metal2 lay over the substrate (40 and 35 fF), and vgp2's channel track ran beside up_node_a. In the layout script the gate trunk of each core's PMOS row now stands two pitches outside the drain trunks, every trunk starts at its net's lowest via rather than at the column's foot, the ports' tracks are ordered so that vgp1, vgp2 and vgo lie between tracks referred to vdd, and one n-well on vdd lies under the three PMOS columns and their trunks. vgp1 and vgp2 now carry 24 fF to node A, 20 fF to node B and 21 fF to vss, and vgo 7 fF to vss. In all, the wiring from vgp1 and vgp2 to nets referred to ground went from 122 and 155 fF to 118 and 130 fF, because a number of small couplings remain (to the op-amps' bias nodes and tail, to ia and ib, and 14 fF from vgp1 to the shield's bias vsh), while vgo's went from 371 to 15 fF (extracted netlists of f5b80b1 and a06a4ed).
- **A decision over a whole clock period.** Removing all of that wiring in the extracted netlist still left -21.7 (ss_cold) to -23.6 dB with the half-period window (scratch), because the window passes 0.9 of the ripple near 50 kHz and 0.64 near 100 kHz. A window of one period nulls every multiple of 100 kHz and passes 0.64 near 50 kHz. The SAR now sets each bit with eq high on one edge, lets eq fall on the next and samples the comparator a whole period later, on the edge that sets the next bit, so the trials alternate between rising and falling edges (1.5 clocks a trial). The lock moves from 102.5 to 132.5 us. Each of its registers is the XOR of a rising-edge flop and a falling-edge flop, only one of which changes on an edge, so every output is still glitch free. The logic bench checks every edge of the new sequence, and the self-test's mutants now include a half-period window, eq from the rising-edge flop alone and a falling-edge bank that never moves. The stock flow routes it with no violation (setup slack 2996 ns, hold slack 0.098 ns). The comparator's offset bench, the model bench's timed trip and the settle bench's MSB sample follow the new timing.

With all three, the psrr bench gives the figures below (`signoff sim signoff/jacur.toml psrr --corner ...` at 12f55a8, extracted core). The figures before the changes come from the scratch probes above with the half-period window of the old SAR, on the same share of the output's own current. Y itself at 10 kHz is now -32.4 to -35.2 dB and at 100 kHz -19.4 to -23.9 dB. The worst corner has 0.5 dB to spare.

| Corner | Before (f5b80b1, half-period window) | Now (one-period window) | Peak now at |
|---|---|---|---|
| tt | -9.1 dB | -26.1 dB | 41 kHz |
| ss_cold | -7.3 dB | -24.5 dB | 42 kHz |
| ff_hot | -10.9 dB | -27.5 dB | 40 kHz |
| ss_lowrc | -8.8 dB | -26.1 dB | 45 kHz |
| ff_highrc | -9.4 dB | -25.7 dB | 36 kHz |
| fs_cold | -8.1 dB | -25.8 dB | 44 kHz |
| fs_hot | -9.9 dB | -26.9 dB | 39 kHz |

The other benches at the seven corners on the circuit of ce5823a (extracted core, one run of `signoff sim scripts/datasheet.toml cal tc line stb startup settle sleep offset` with -j 4): codes 30, 49, 13, 11, 51, 26 and 27 with calibrated errors of -0.29 to +0.62%, lock at 132.53 us, tempco 19.0 to 37.3 ppm/C and at most 75.8 ppm/C at mean + 3 sigma of 16 samples, line regulation 0.18 to 0.24 %/V, phase margins 73.0 to 76.2 deg, start-up at least 99.996%, comparator offset -0.33 to -0.08%, MSB settling at most 0.00006%, and 16.0 uA of sleep current at tt. The codes at ss_cold and ff_hot are one higher than before the shield (49 and 13 against 48 and 12) and the errors +0.22% and +0.62%.


### Ripple benches at the peaks of |Y|·|H|

The ripple decks now put 50 mV on the supply at frequencies that are not locked to the clock, set once as ripple_main_khz and ripple_next_khz in [vars] of signoff/jacur.toml. They are 43 kHz and 141 kHz, the main lobe and the next lobe of |Y|·|H| with the one-period window (the psrr bench's peaks lie at 36 to 45 kHz over the corners, scratch curves put the next lobe at 141 kHz). Each row passes them with `at = {...}`, which signoff writes as .param overrides after the deck's own defaults, so one deck serves every frequency and start phase.

- benches/ripple_cal.sp keeps the ripple on from t = 0 through the ramp and the calibration, at start phases of 0 and 90 degrees (the sine's phase at t = 0). The ripple window holds N whole periods, N = max(1, ceil(40 us × f)), and ends where the ripple stops, at the first zero crossing that leaves the whole window after 134 us (the lock is at 132.5 us). At that instant a second source adds the same sine with the sign that cancels it. The quiet window has the same length and starts 20 us after the stop.
- benches/ripple_lock.sp calibrates on a quiet supply, takes the quiet mean from 134 to 144 us, then runs 43 kHz from 144 us and 141 kHz from the next zero crossing after its window, each window 20 us after its start. The code is held after the lock, so one calibration serves both frequencies, and the deck prints a shift for each (the line above each value in run.log names its frequency).
- Both decks fail when any measure fails or the code differs between windows. The step is min(50 ns, period/40). A meas avg window that runs past the end of the transient does not fail in ngspice, so both decks end the transient exactly at the last window.
- `make sim RIPPLE_MV=50 RIPPLE_HZ=43e3 RIPPLE_PHASE=90` runs one calibration under ripple (ripple_cal) and copies its waveforms to build/sim/jacur_ripple_cal.raw. `make ripple` runs ripple_cal at 16 frequencies from 10.3 kHz to 2.93 MHz, both phases, at tt, ss_cold, fs_cold and ff_hot, and writes ripple_table.md in its run and doc/plot_ripple.png. The sweep's frequencies avoid multiples and whole fractions of the clock.

Failures met on the way: a comma in `--at ripple_hz=63e3,ripple_phase=0` made a sweep of one parameter over two values, and the second run got `.param ripple_hz=ripple_phase=0` and hung until signoff's time-out, so each parameter gets its own `--at`. A list in one [vars] entry reached ngspice as one value and stopped it, so the two frequencies are two entries.

On the circuit before the shield and the SAR change, `make ripple RIPPLE_JOBS=3` (at 2e22860, extracted core, 128 runs, none failed, 23.5 minutes with other work on the machine) found the fault that the 1 MHz decks could not: at fs_cold, 97 kHz and a start phase of 0 the calibration locked code 29 where a quiet one locks 26, a quiet error of +2.32%. Between 21 and 130 kHz the code moved by up to three steps at every corner, while the shift of the locked output stayed below 0.04% at every frequency, so the error came from the decisions and not from the output path. The ripple rows then ran at 63 and 297 kHz (the peaks with the half-period window) and were met at all seven corners with quiet errors of -1.09 to +1.07%, already up to one code off the quiet calibration.

On the present circuit the rows give the figures below (`signoff sim signoff/jacur.toml ripple_cal ripple_lock --corner ...` at 2ed0fe5, extracted core, four ripple_cal runs and one ripple_lock run a corner). Every row is met. At five corners every calibration under ripple locks the quiet cal bench's code. At fs_cold all four lock 27 where the quiet calibration locks 26, and at ff_highrc both runs with a start phase of 90 degrees lock 52 against 51, so the quiet error after them is +0.52% and +0.47%. 50 mV through |Y|·|H| moves a decision by up to 0.26% at fs_cold's 43 kHz peak and about 0.1% at 141 kHz, inside the budget's 0.33%, so one code moves wherever the quiet trip lies that close to a code's current. Whether that is all of it, or whether a small rectification adds to it, was not separated here. The comparator alone moved by less than 0.01% under the same ripple (the offset bench's deck with 50 mV at 43 and 141 kHz added to its supply, fs_cold, sample 1, scratch). The shift of the locked output is at most 0.003% either way.

| Corner | Codes under ripple | Quiet cal bench | Quiet error after ripple_cal | ripple_cal shift | ripple_lock shift, 43 and 141 kHz |
|---|---|---|---|---|---|
| tt | 30 | 30 | +0.10% | -0.0019 to 0.0000% | -0.0003, -0.0018% |
| ss_cold | 49 | 49 | +0.22% | -0.0027 to -0.0000% | -0.0005, -0.0023% |
| ff_hot | 13 | 13 | +0.62% | -0.0013 to 0.0000% | -0.0002, -0.0012% |
| ss_lowrc | 11 | 11 | -0.09% | -0.0016 to +0.0001% | -0.0004, -0.0011% |
| ff_highrc | 51, 52 | 51 | -0.20 to +0.47% | -0.0020 to -0.0000% | -0.0004, -0.0018% |
| fs_cold | 27 | 26 | +0.52% | -0.0022 to +0.0001% | -0.0004, -0.0020% |
| fs_hot | 27 | 27 | +0.04% | -0.0016 to 0.0000% | -0.0002, -0.0013% |


`make ripple RIPPLE_JOBS=7` on the present circuit (at 854f434, extracted core, 128 runs, none failed, 977 s) gives the table below. Each cell gives the quiet error against 2.0 uA after the calibration under ripple, then the locked output's shift under ripple, both in %, and the locked code. Every run lies within ±2% and ±0.5%. The code moves by one step at most, at fs_cold, ss_cold and ff_hot, at frequencies from 10.3 kHz to 630 kHz, and the quiet error stays between -0.46 and +0.62%, against up to three steps and +2.32% before the changes. The shift of the locked output rises above 600 kHz to +0.11% at 2.93 MHz (fs_cold), where the old circuit read -0.03% at most. It stays well inside the ±0.5% of the rows, and we did not look for its source. The sweep did not run ss_lowrc, ff_highrc or fs_hot, amplitudes other than 50 mV, or ripple that starts after the ramp, and make crossings runs no ripple bench.

| Ripple | tt 0 deg | tt 90 deg | ss_cold 0 deg | ss_cold 90 deg | fs_cold 0 deg | fs_cold 90 deg | ff_hot 0 deg | ff_hot 90 deg |
|---|---|---|---|---|---|---|---|---|
| 10.3 kHz | +0.10 / +0.000 (30) | +0.10 / -0.000 (30) | +0.22 / +0.000 (49) | +0.22 / -0.000 (49) | +0.52 / +0.000 (27) | +0.52 / -0.000 (27) | +0.62 / +0.000 (13) | +0.62 / -0.000 (13) |
| 21 kHz | +0.10 / -0.000 (30) | +0.10 / -0.000 (30) | +0.22 / -0.000 (49) | -0.46 / -0.000 (48) | +0.52 / -0.000 (27) | -0.29 / -0.000 (26) | +0.62 / -0.000 (13) | -0.29 / +0.000 (12) |
| 33 kHz | +0.10 / -0.000 (30) | +0.10 / -0.000 (30) | -0.46 / -0.000 (48) | +0.22 / -0.001 (49) | -0.29 / -0.000 (26) | +0.52 / -0.000 (27) | -0.29 / -0.000 (12) | +0.62 / -0.000 (13) |
| 43 kHz | +0.10 / -0.001 (30) | +0.10 / +0.000 (30) | +0.22 / -0.001 (49) | +0.22 / -0.000 (49) | +0.52 / -0.001 (27) | +0.52 / +0.000 (27) | +0.62 / -0.001 (13) | +0.62 / +0.000 (13) |
| 63 kHz | +0.10 / -0.000 (30) | +0.10 / -0.001 (30) | -0.46 / -0.001 (48) | -0.46 / -0.001 (48) | -0.29 / -0.001 (26) | -0.29 / -0.001 (26) | -0.29 / -0.000 (12) | -0.29 / -0.001 (12) |
| 81 kHz | +0.10 / -0.001 (30) | +0.10 / -0.001 (30) | +0.22 / -0.001 (49) | +0.22 / -0.001 (49) | -0.29 / -0.001 (26) | +0.52 / -0.001 (27) | +0.62 / -0.001 (13) | +0.62 / -0.001 (13) |
| 97 kHz | +0.10 / -0.001 (30) | +0.10 / -0.001 (30) | +0.22 / -0.002 (49) | +0.22 / -0.001 (49) | -0.29 / -0.002 (26) | +0.52 / -0.001 (27) | +0.62 / -0.001 (13) | +0.62 / -0.001 (13) |
| 141 kHz | +0.10 / -0.002 (30) | +0.10 / -0.002 (30) | +0.22 / -0.003 (49) | +0.22 / -0.002 (49) | +0.52 / -0.002 (27) | +0.52 / -0.002 (27) | +0.62 / -0.001 (13) | +0.62 / -0.001 (13) |
| 170 kHz | +0.10 / -0.002 (30) | +0.10 / -0.002 (30) | +0.22 / -0.003 (49) | +0.22 / -0.002 (49) | -0.29 / -0.003 (26) | -0.29 / -0.002 (26) | +0.62 / -0.002 (13) | +0.62 / -0.001 (13) |
| 230 kHz | +0.10 / -0.003 (30) | +0.10 / -0.002 (30) | +0.22 / -0.004 (49) | +0.22 / -0.003 (49) | -0.29 / -0.004 (26) | +0.52 / -0.003 (27) | +0.62 / -0.002 (13) | +0.62 / -0.002 (13) |
| 297 kHz | +0.10 / -0.004 (30) | +0.10 / -0.003 (30) | +0.22 / -0.003 (49) | +0.22 / -0.003 (49) | +0.52 / -0.004 (27) | -0.29 / -0.004 (26) | +0.62 / -0.002 (13) | +0.62 / -0.002 (13) |
| 410 kHz | +0.10 / -0.003 (30) | +0.10 / -0.002 (30) | +0.22 / -0.001 (49) | +0.22 / +0.001 (49) | +0.52 / -0.004 (27) | -0.29 / -0.003 (26) | +0.62 / -0.002 (13) | +0.62 / -0.001 (13) |
| 630 kHz | +0.10 / +0.006 (30) | +0.10 / +0.004 (30) | +0.22 / +0.014 (49) | +0.22 / +0.012 (49) | -0.29 / +0.003 (26) | +0.52 / +0.001 (27) | +0.62 / +0.006 (13) | +0.62 / +0.004 (13) |
| 1.03 MHz | +0.10 / +0.028 (30) | +0.10 / +0.028 (30) | +0.22 / +0.046 (49) | +0.22 / +0.046 (49) | +0.52 / +0.019 (27) | +0.52 / +0.019 (27) | +0.62 / +0.025 (13) | +0.62 / +0.025 (13) |
| 1.57 MHz | +0.10 / +0.064 (30) | +0.10 / +0.063 (30) | +0.22 / +0.101 (49) | +0.22 / +0.098 (49) | +0.52 / +0.052 (27) | +0.52 / +0.051 (27) | +0.62 / +0.055 (13) | +0.62 / +0.053 (13) |
| 2.93 MHz | +0.10 / +0.103 (30) | +0.10 / +0.103 (30) | +0.22 / +0.039 (49) | +0.22 / +0.039 (49) | +0.52 / +0.112 (27) | +0.52 / +0.110 (27) | +0.62 / +0.081 (13) | +0.62 / +0.081 (13) |

At 1.65 V, the trough of 50 mV of ripple on 1.7 V, the shield has 0.30 V (ss_lowrc), 0.33 V (ss_cold) and 0.37 V (fs_cold) across it, and the copy's cascodes 0.11, 0.09 and 0.10 V, which is 4.4 VT or more at -40 C (scratch operating points of the extracted core at 12f55a8). The output diode keeps 0.30 V of VSD at ss_lowrc. The cal bench at 1.65 V locks codes 49, 11, 27 and 51 at ss_cold, ss_lowrc, fs_cold and ff_highrc, with errors of +0.21, -0.10, +0.51 and -0.21% (`signoff sim signoff/jacur.toml cal --corner ss_cold,ss_lowrc,fs_cold,ff_highrc --at vdd=1.65` at 12f55a8, extracted core).

## Supply dips

A dip of the supply after the lock is a start-up from a partly charged state. We traced it with a scratch copy of the cal deck whose supply fell to 0.6 V or 1.0 V at 140 us for 20 us, with 1 us edges (extracted core, SAR through d_cosim, the seven sign-off corners, circuit of 94f53f4). At ff_highrc after the 0.6 V dip the sequence was:

- During the dip both cores stop. The start-up's sense device sees node A near 0 V, and its pull-down (W=1 L=2) holds the gate line vgp at ground.
- When the supply returns, vgp rises with it through the 5 pF compensation capacitor and the cores' gate area, to 0.80 V against its operating 0.79 V. The pull-down is still on, because node A lags: it carries the op-amp's input pair (W=28 L=14, two units, about 6 pF) and charges from the core current. At L=2 the pull-down sinks about 55 uA at 1.7 V of gate, and it took vgp 150 mV below its operating value within 0.2 us.
- The op-amp then pulls vgp back at its slew rate, about 0.2 uA of its fold current into some 25 pF, 0.04 V/us. For about 4 us both cores run at up to twice their current, node B rises to 1.04 V and the sum node rises by 75 mV.
- The output mirror follows the sum. Its gate line vgo carries about 60 pF of gate (218 units of W=2 L=16) on the 0.93 uA of its diode, a time constant near 3 us, and the cascode line vco recovers at a similar rate. The output peaked at 1.7 to 2.2 times its value and took 10 to 15 us more to settle.

The pull-down is now L=20 (W=1). It sinks about 6 uA at 1.7 V of gate, so vgp moves at about 0.24 V/us and the op-amp takes over as node A comes up. At ff_highrc the peak after the 0.6 V dip fell from +88% to +0.7%. With `signoff sim signoff/jacur.toml startup settle cal` at the seven corners (8faeb72), the start-up rows still hold (worst 99.92% of the operating current after the fast ramp against at least 90%, where it was 99.996%), the settle row reads at most 0.0003%, and the cal bench locks the same codes at the same time. Its errors moved by at most 0.0033% (ff_highrc), at the hot corners only, where the longer pull-down leaks less onto vgp. The core grew by 18 um in one column, to 157,990 um² (`signoff run signoff/jacur_core.toml`, DRC and LVS clean).

| Corner | 0.6 V dip, peak before / after (%) | 0.6 V dip, 20 us after the return, before / after (%) | 1.0 V dip, peak before / after (%) |
|---|---|---|---|
| tt | +115.9 / +0.17 | -0.01 / +0.05 | +33.2 / +0.02 |
| ss_cold | +73.1 / 0.0 | +0.02 / -0.07 | +107.3 / +8.5 |
| ff_hot | +78.6 / +1.0 | +0.10 / +0.09 | +33.2 / +33.2 |
| ss_lowrc | +46.0 / 0.0 | 0.00 / 0.00 | +61.5 / +2.3 |
| ff_highrc | +88.3 / +0.72 | +0.71 / +0.38 | +40.8 / +40.8 |
| fs_cold | +70.4 / 0.0 | 0.00 / -0.01 | +79.9 / +6.4 |
| fs_hot | +89.5 / +1.26 | +0.28 / +0.17 | +42.7 / +42.7 |

Peaks in this table are taken from the end of the dip onwards, edge included, and the 20 us point from the end of the rise (scratch probe deck at 94f53f4 and at 8faeb72). The dip benches read the overshoot only from the moment the supply is back above 1.7 V.

What is left is slow by design. The core loops cross unity gain near 35 kHz, a settling time constant of 3 to 4 us, and vgo adds its own 3 us. At ff_hot, ff_highrc and fs_hot the cores keep running through a 1.0 V dip, and the overshoot is vgo lagging the 1 us supply edge by about 9 mV (ff_hot), +15.6 to +18.3% as the supply passes 1.7 V in the dip benches, which decays with vgo's time constant. A faster vgo needs a larger share of the output current in its diode or a buffered gate line, and both move the trim's calibration. Neither was needed for the 1% limit.

### The dip benches

benches/dip_recovery.sp calibrates the whole circuit with the SAR through d_cosim and then dips the supply to 1.0 V at 140 us and to 0.6 V at 190 us, each for 20 us with 1 us edges. It reads the output 20 to 25 us after the supply is back above 1.7 V, against its mean over the 5 us before each dip, and it takes about 30 s a run. The cells deck (benches/dip.sp) runs the same supply, rig and measures (benches/dip_rig.spice and dip_measures.spice) on jacur_cells, whose SAR is the cell netlist described under SAR on transistor cells, on the dipping supply, and it prints how many of the readings after the dips found the code or cal_done changed. In both, rst_n and cal_req stay high and the clock stops low after the pulse that locks the code, as in sleep. Three things were needed before the cells locked the cal bench's code:

- The clock pins need fast edges. With the rig's 20 ns edges the bare flops stalled, as in the logic deck. With a clkbuf_16 in front of them, rising-edge state flops still moved on the falling edge at 37.5 us, the first bit was decided 10 us early and the search locked 32 at 117.5 us (scratch run at tt, cause not traced further). The cells deck sets the rig's clock_edge to 1 ns, and the flops take clk directly.
- The cal bench's logic cannot run beside the cells. With the d_cosim SAR watching the same clock and comparator, a cell flop changed state while its clock was steady, within a nanosecond of the moment when the clock crossed the d_cosim input bridge's threshold. Without the d_cosim SAR the same deck held that flop (scratch runs at tt). So the dip bench is a short script (benches/dip_pair.py) that runs dip_recovery's deck, whose d_cosim SAR is the cal bench's logic on the same rig, and then the cells deck in a separate ngspice run, and prints the difference of their codes.
- chgtol=1e-15. At tt, 1e-15 and 1e-16 gave the same code and lock time, recovery figures within 0.001% and overshoots within 0.007% (scratch runs), in 7.4 and 12 minutes.

`make dip` at commit 08b8112 ran both benches at the seven corners (675 s on 8 cores). The cells locked the cal bench's code and held it and cal_done through both dips at every corner, and every recovery figure lies within 0.39% of the output before the dip, against the 1% limit.

| Corner | Bench | Code | Lock (us) | Recovery 1.0 V (%) | Recovery 0.6 V (%) | Overshoot 1.0 V (%) | Overshoot 0.6 V (%) |
|---|---|---|---|---|---|---|---|
| tt | dip | 30 | 132.5 | +0.003 | +0.046 | +0.03 | +0.17 |
| tt | dip_recovery | 30 | 132.5 | +0.002 | +0.045 | +0.01 | +0.16 |
| ss_cold | dip | 49 | 132.5 | +0.009 | -0.063 | +8.75 | -0.07 |
| ss_cold | dip_recovery | 49 | 132.5 | +0.008 | -0.072 | +8.61 | -0.08 |
| ff_hot | dip | 13 | 132.5 | -0.011 | +0.088 | +15.59 | +1.10 |
| ff_hot | dip_recovery | 13 | 132.5 | -0.011 | +0.089 | +15.59 | +1.02 |
| ss_lowrc | dip | 11 | 132.5 | +0.000 | -0.004 | +2.42 | -0.00 |
| ss_lowrc | dip_recovery | 11 | 132.5 | +0.000 | -0.003 | +2.30 | -0.00 |
| ff_highrc | dip | 51 | 132.5 | -0.007 | +0.390 | +17.24 | +0.79 |
| ff_highrc | dip_recovery | 51 | 132.5 | -0.007 | +0.368 | +15.86 | +0.74 |
| fs_cold | dip | 26 | 132.5 | +0.001 | -0.007 | +6.58 | -0.01 |
| fs_cold | dip_recovery | 26 | 132.5 | +0.001 | -0.008 | +6.50 | -0.01 |
| fs_hot | dip | 27 | 132.5 | +0.002 | +0.163 | +18.35 | +1.39 |
| fs_hot | dip_recovery | 27 | 132.5 | +0.002 | +0.165 | +18.31 | +1.29 |

Recovery is the output's worst point 20 to 25 us after the supply is back above 1.7 V, against its mean over the 5 us before the dip, and overshoot is its peak in the 20 us before that window. At the eight crossings of `make crossings` (`signoff sim scripts/crossings.toml dip_recovery startup --samples 5` at 48caee4, 48 dip runs with the nominal ones) the worst recovery was +0.34% after 0.6 V and -0.12% after 1.0 V, both at sf_hot sample 4 (nominal sf_hot: +0.30% and -0.11%), and the start-up rows held (at least 99.986%).

### Deep and long dips

The pin table makes iout valid 20 us after the supply is back above 1.7 V only after a dip that stays at or above 0.6 V and lasts at most 20 us at its low level, with 1 us edges, the depth and length that the dip rows run.

Deeper dips: `signoff sim signoff/jacur.toml dip_recovery --corner tt` and `--corner ss_cold`, each with `--at first_low=0.3 --at second_low=0 --at end_time=340u`, at c9eac10 (extracted core, SAR through d_cosim, whose code cannot move, both ranges) dipped the supply to 0.3 V and then to 0 V, each for 20 us with 1 us edges, 28 us apart. The table reads the output against its mean over the 5 us before the first dip, so the 0 V columns include what was left of the 0.3 V dip.

| Corner | act | 0.3 V: worst point 20 to 25 us after the return (%) | 0 V: worst point 20 to 25 us after the return (%) | 0 V: below 10 nA until (us after the return) | 0 V: within 1% from (us after the return) |
|---|---|---|---|---|---|
| tt | low | -0.78 | -17.2 | 15.9 | 26.0 |
| tt | high | -12.4 | -99.9 | 25.2 | 31.1 |
| ss_cold | low | -3.57 | -99.98 | 21.3 | 30.7 |
| ss_cold | high | -99.98 | -99.98 | 31.0 | 36.1 |

The 1% limit of the dip rows is missed in every cell but the sleep range at tt after 0.3 V. The times were read from the runs' waveforms with a scratch script. The cores stop at 0.6 V already (above), so what a deeper dip discharges further is in the mirrors and gate lines; we did not trace it. Only tt and ss_cold and these two depths were run: not the other five sign-off corners, depths between 0.3 and 0.6 V, dips that start from a settled output at 0 V, nor mismatch.

Longer dips: a scratch copy of benches/dip_rig.spice held the second dip at 0.6 V for 100 us or 500 us in place of 20 us, with the same 1 us edges and the same reading, the worst point 20 to 25 us after the supply is back above 1.7 V against the mean over the 5 us before that dip. It ran as `signoff sim signoff/jacur.toml dip_recovery --corner tt` and `--corner ss_cold`, each with `--at act_level=0` and with `--at act_level=1`, at d4aff57 (circuit of c9eac10, extracted core, SAR through d_cosim). The 20 us column is the same copy at 20 us, which gave the sign-off table's figures at ss_cold.

| Corner | act | 20 us at 0.6 V (%) | 100 us at 0.6 V (%) | 500 us at 0.6 V (%) |
|---|---|---|---|---|
| tt | low | -0.14 | -0.36 | -0.49 |
| tt | high | -0.25 | -0.95 | -2.79 |
| ss_cold | low | -0.32 | -0.69 | -1.07 |
| ss_cold | high | -0.87 | -5.06 | -17.7 |

The 1% limit of the dip rows is missed after 100 us with act high at ss_cold, and after 500 us with act high at tt and in both ranges at ss_cold. With act high at tt the 100 us dip left -0.95%, inside the limit by 0.05%. The code and cal_done held in every run. The output's shortfall after the return grows with the time that the supply stays at 0.6 V, where the cores have stopped; we did not trace where in the output path it comes from. Only tt and ss_cold, these three lengths and the depth of 0.6 V were run: not the other five sign-off corners, long dips to other depths, nor mismatch.

A dip that goes below 0.6 V or stays at its low level for longer than 20 us is therefore a power-up for the PMIC, as both kinds failed the promise above: rst_n low, then released and a new cal_req once the supply is back. That sequence also covers the SAR, whose cells were run neither below 0.6 V nor in dips longer than 20 us: rtl/jacur_sar.sv leaves its two unused state encodings only through a new cal_req or a reset, and flops that lost their contents could leave cal_done high over a wrong code.

## Bench run time

Most of the time of the tc, line, model and trim_legs benches goes into operating points of the rig. Newton failed at nearly every point, both from the previous point of a sweep and from the junction guesses (33 of the 34 points of the tc sweep at tt), so each point ran two failed attempts of 50 and 100 iterations before dynamic gmin stepping. Gmin stepping clears the node voltages and device states before it starts, so a point that needed it gives the same solution with or without the failed attempts. We made these cuts, and none of them changes a condition, a sample or a row:

- `.option noopiter` in the rig sends every operating point straight to gmin stepping.
- cal is driven from a source (vcalmode) in place of a parameter, so a search leaves cal without alterparam and reset, and the tc or line sweep runs in the trim search's own session. The tc and line benches now load the netlist once a run in place of three times.
- The model bench's trip bisection keeps the comparator level and reference pin of every halving, and simulates an end of the bracket again only if no halving reached it (12 transients in place of 14).

Compiling the model in Icarus takes milliseconds, so the three compiles of a model run were left as they are.

| Bench | Before (s a run) | After (s a run) |
|---|---|---|
| tc | 24.7 | 16.2 |
| line | 11.1 | 7.9 |
| model | 186 | 154 |
| trim_legs | 8.8 | 6.5 |

The times are the mean wall time of a run at the seven corners of `signoff sim signoff/jacur.toml tc line trim_legs model --corner tt,ss_cold,ff_hot,ss_lowrc,ff_highrc,fs_cold,fs_hot --samples 0 -j 2`, run before and after the cuts. Every figure that these runs print, and the mismatch figures of `signoff sim signoff/jacur.toml tc --corner tt,fs_hot --samples 4 -j 2`, came out equal to the last printed digit, except the tempco at fs_cold, which went from 32.263 to 32.264 ppm/C. That sweep and four others had one or two points that moved, by 7e-7 of their value at most, where a direct Newton attempt had converged before.

The calibration decks and the model bench's trip transients gave ngspice no maximum step, so it took the print step as one (50 ns in the cal decks, 20 ns in the trips), even while the circuit sat still between clock edges. Each `.tran` now sets a maximum step of 250 ns, which halves the time points of a cal run (4280 to 2171 at tt) and takes the trip search at tt, with its operating points, from 47040 to 31898 iterations. The ripple decks cap it at a fortieth of the ripple period, so that they keep 40 points a period (ripple_lock takes 177 ns from its 141 kHz ripple). A cap of 500 ns or 1 us took off 5% more iterations of a cal run at most, so it was left at 250 ns.

| Deck | Runs in CI | Before (s a run) | After (s a run) | CPU saved in CI (s) |
|---|---|---|---|---|
| cal | 7 | 23.0 | 17.5 | 39 |
| cal_mismatch | 80 | 23.6 | 17.9 | 456 |
| model | 7 | 187 | 144 | 302 |
| ripple_cal | 28 | 36.1 | 26.1 | 280 |
| ripple_lock | 7 | 35.9 | 23.7 | 85 |

The cal, model and ripple times were taken at tt with the old and the new deck running side by side, so that both saw the same load. cal and model were timed through `signoff sim`, the ripple decks with ngspice alone on the run's deck (ripple_cal at 43 kHz, mean of both phases). cal_mismatch gives the mean of its 80 runs, before and after, each at `-j 3`. The saving in CI is about 1160 s of CPU, or 19 minutes. The mean times of the seven-corner runs at `-j 3`, which shared the machine with other work, show less for the model bench (139 to 131 s), so its saving is the least certain figure here. Every code and lock time came out equal in `signoff sim signoff/jacur.toml cal ripple_lock model --corner tt,ss_cold,ff_hot,ss_lowrc,ff_highrc,fs_cold,fs_hot --samples 0`, in `signoff sim signoff/jacur.toml cal_mismatch --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --samples 16` and in the ripple_cal rows at tt and fs_cold. The figures of the cal, cal_mismatch and model benches were equal to the last printed digit. The ripple shifts moved by 0.003% of the output at most (ripple_lock at ss_lowrc, -0.0011 to +0.0018%), against a limit of 0.5%, and the ripple_cal error at fs_cold moved from 0.52375 to 0.5238%.

The start-up bench's fast ramp (40 us at a 10 ns print step) and the settle bench (300 us at 50 ns) got the same 250 ns maximum step. Over the 42 runs of `signoff sim signoff/jacur.toml startup settle` at the seven corners with their mismatch samples, the CPU time fell from 12.1 to 5.5 minutes, every start-up figure moved by at most 0.0032 points (99.9255 to 99.9223% at ss_cold sample 5, against at least 90%), and msb_settle at ss_cold went from 0.00034 to 0.00028% (against at most 0.1%).

## SAR on transistor cells

The d_cosim SAR takes its logic levels from bridge parameters, so it cannot see its own supply move. For decks where that supply matters, `make build/spice/jacur_sar_cells.spice` synthesises rtl/jacur_sar.sv with Yosys (flow/sar_cells.ys) on the tt 25 C 1.80 V liberty of sky130_fd_sc_hd, without the probe, lpflow and clkinvlp cells that the stock flow also leaves out. scripts/sar_cells.py then writes the subcircuit jacur_sar_cells from Yosys's JSON netlist. Each cell's pins follow the kit's own .subckt line in sky130_fd_sc_hd.spice, with VPWR and VPB on vdd and VGND and VNB on vss. The script stops with a message on a cell that the kit's SPICE lacks, an unconnected pin or port, an undriven net, a constant or a garbled netlist (tests/benches/test_sar_cells.py).

| Port order of jacur_sar_cells |
|---|
| vdd vss clk rst_n cal_req cmp cal_sat cal_done eq cal trim5 trim4 trim3 trim2 trim1 trim0 |

The netlist has 183 cells and 2195 transistors. The 40 flops are 20 dfrtp_1, 19 dfrtn_1 and one dfstp_1 (trim_r[5], which resets to 1), and 56 of the gates are XOR or XNOR cells. No constant is left after mapping, so no conb cell is placed. The netlist has no clock buffer.

tests/logic/sar_cells.sp (`make sar-cells-deck`, part of `make logic`) runs the cells at tt, 27 C and 1.8 V with the inputs and the comparator stand-in of sar_cosim.sp, for THRESH = 37 and then 12. Both lock their code at 132.501 us, against 132.5 us for the d_cosim deck, with cal at 22.5 us, the first eq at 42.5 us and the sixth at 117.5 us. Each run takes about 225 s of CPU (6630 time points), and the whole deck 459 s when it runs alone.

Two hazards were met while building the deck:

- **Clock edges.** With the 20 ns clock edges of sar_cosim.sp (and chgtol=1e-16) the state flops missed SETTLE1 at 22.5 us, and the search stalled. The deck's clock source has 1 ns edges, which pass through the same 1 kohm and 5 fF. OpenSTA on the same netlist (scratch, tt liberty, ideal clock) gives hold slacks of at least 0.37 ns, and still 0.45 ns with a 3 ns clock transition, so the slow edge lies well outside what the liberty describes. A deck that drives this netlist gives its clock pin edges of 1 ns; a clkbuf_16 in front of the flops did not serve (Supply dips, The dip benches).
- **Time step.** With ngspice's default chgtol of 1e-14 C, larger than the charge on a cell's node, the step control took nanosecond steps through the clock edges. The THRESH = 12 run then lost a falling-edge flop's state at 47.5 us and locked 16. The deck sets chgtol=1e-16. 1e-15 gave the same codes and lock times in two thirds of the time.

On the whole circuit a stall leaves iout without current. Scratch copies of the dip bench's cells deck at tt (extracted core, circuit of c9eac10) with the clock's edges at 20 ns and at 5 ns, through the rig's 1 kohm: at 20 ns cal rose at 17.5 us, on a falling edge, eq was high from 22.5 to 27.5 us, the code stopped at 48 at 32.5 us, and cal stayed high to the first dip at 140 us. iout carried less than 0.05 nA from 40 to 140 us, and cal_done did not rise in the run's 240 us. The rig's clock, as in the dip bench, gives 14 pulses, the last edge at 137.5 us, 5 us after the lock that 1 ns edges give. At 5 ns the cells locked 30 at 132.503 us, as at 1 ns. Only tt was run at these edges. The pin table asks for edges of 1 ns, the edge that the cells decks use.

### Supply dips with the code locked

We dipped the cells' supply (VPWR and VPB) after the lock while clk, rst_n and cal_req stayed high from a steady 1.8 V source through their 1 kohm (scratch decks built on sar_cells.sp, chgtol=1e-15, THRESH = 37). The clock stopped high after its rising edge at 142.5 us. The supply fell to 1.0 V at 145 us and to 0.6 V at 172 us, with 1 us edges and 20 us at the low level each time. The clock then ran again for a falling, a rising and a falling edge (197.5 to 207.5 us). We compared all 40 flop outputs, the code and cal_done before the first dip (144 us), after each dip (170 and 197 us) and after the edges (209.9 us).

| Corner | Lock | Code before, after 1.0 V, after 0.6 V, after edges | cal_done | Flops that changed | Supply current at 1.8, 1.0, 0.6 V | CPU time |
|---|---|---|---|---|---|---|
| tt, 27 C | 132.501 us | 37, 37, 37, 37 | high at every check | none | 2.5, 0.9, 0.55 nA | 208 s |
| ss, -40 C | 132.501 us | 37, 37, 37, 37 | high at every check | none | 2.4, 0.9, 0.24 nA | 208 s |
| ff, 125 C | 132.501 us | 37, 37, 37, 37 | high at every check | none | 174, 58, 34 nA | 185 s |
| fs, -40 C | 132.501 us | 37, 37, 37, 37 | high at every check | none | 2.4, 0.9, 0.54 nA | 206 s |
| sf, 125 C | 132.501 us | 37, 37, 37, 37 | high at every check | none | 33, 17, 11 nA | 160 s |

No corner lost state. At 0.6 V every flop output stayed within 0.03% of the dipped supply's rails, and with the clock held high no edge reached the flops while the supply was low. eq and cal stayed below 3 mV through both dips. The currents are averaged over time with the clock stopped, so they are the cells' leakage. The CPU time is that of a whole 210 us run, with two runs at once (sf ran alone).

Not run: dips with the clock running, dips shorter than 1 us, dips during a search, the sign-off corners with their resistor corners, and mismatch. Dips below 0.6 V and dips longer than 20 us were not run on the cells; on the whole circuit both failed the pin table's promise (Supply dips, Deep and long dips).

## Active range

The active range gives ten times the trimmed output from the code that the sleep range locked. jacur_range sits between the trim array's output (itrim) and iout. With act_eff low a transmission gate passes itrim to iout. With act_eff high itrim goes into a cascoded NMOS mirror of ratio 2, whose output feeds the diode of a cascoded PMOS mirror of ratio 5, so 20 uA leave iout and the cell draws 4 uA more in its PMOS diode. We kept the planned topology: a single PMOS turnaround is the only way to source a multiple of a sourced current, and k1 = 2 keeps the supply current inside 45 uA (41.2 uA at tt with 20.3 uA delivered at code 32, active_supply bench).

### Sizes

- Headroom binds the PMOS diode. At ss, 1.7 V and -40 C a pfet_01v8 unit of W=100 L=16 needs 1.27 V of VSG at 4 uA (gm/ID near 15, scratch operating points), which leaves 0.43 V for the NMOS output stack. The NMOS units are two W=24 L=20 devices in series under a low-VT W=40 L=1 cascode on the same gate, so the units keep 0.19 V or more of VDS without a bias of their own, as in the comparator's mirror.
- Mismatch sets the areas: 1600 um² for each PMOS unit and 960 um² for each NMOS unit (pair). With the kit's 5.86 and 3.36 mV·um and gm/ID near 15, that is about 0.24% and 0.2% of ratio sigma, 0.3% together. The cal_mismatch bench measured a ratio sigma of 0.22% at tt (16 samples, 9.977 to 10.059).
- The PMOS cascodes are regular-VT devices biased from their own branches (a tenth of an NMOS unit into two W=3 L=20 PMOS in series). The diode is taken at its cascode's drain, so the diode unit and the output units see the same VSD and the ratio holds within 0.12% over corners and over the compliance range (range bench, compliance bench).
- The steering gates come from two inverters inside the cell with long devices (PMOS L=10, NMOS L=16), edges of 8 to 25 ns (scratch, tt, ss_cold and ff_hot).

### Failures and fixes

Each of these came from scratch decks of the cell alone (ideal 2.0 uA input) or from probe copies of the cal deck's run (extracted core), at the corners named.

- **Low-VT cascodes on the PMOS side.** The first cut used pfet_01v8_lvt cascodes on the shared gate line (a self-cascode, as on the NMOS side). Cut at their gates, they still passed 25 nA into iout in sleep at ff, 1.95 V and 125 C, +1.3% on the sleep output. A regular-VT cascode at VSG = 0 passes femtoamperes, so the output cascodes became regular-VT with a bias branch of their own.
- **Diode and output units at different VSD.** With the self-cascode on the diode side only, the ratio moved by up to 1.6% over corners (sf, 125 C), through the units' drain-induced shift. Taking the diode at the cascode's drain evened the VSD, and the ratio came within 0.12%.
- **Bias diodes with the kit's narrow-width VT.** A W=0.42 bias diode has a lower VT than the W=10 cascode, so in sleep the diode-side cascode was cut off and the NMOS side pulled the PMOS gate line to 0.05 V (ss_cold). At act the output overshot by 250%. Bias diodes of W=3 L=20 (two in series) have the cascode's VT and conduct the keep-alive.
- **Charge sharing on the output cascodes' gate.** With one bias for both cascode rows, connecting the output cascodes' gate (at vdd in sleep) to it lifted the diode-side cascode's gate to 1.56 V, the PMOS diode stopped, and the output overshot by 36% at ss_cold. The output cascodes now have their own bias branch.
- **Keep-alive too weak after power-up.** The keep-alive (six trim units in series on vgo, about 2.5 nA) holds the mirrors once they are charged, but it would take milliseconds to charge their 16 pF and 54 pF of gate from 0 V. In the cal deck at tt the mirrors were still cold at 150 us, and the output took 10 us to start and reached its final value 22 us after act. A pre-charge of about 1 uA (pfet W=1 L=20, gate on calb) runs while cal is high, and the output now starts within 1.5 us of act (tt).
- **Keep-alive switched with act.** A switch that turned the keep-alive off in the active range moved the stack's channel charge onto vgo at each change, and the trim's output (which rides on vgo) moved by +0.5% for 20 us after act fell. The keep-alive stays on. It adds 0.13% to the ratio, which the model takes with the ratio.
- **The output units' drains charged to vdd.** In sleep the cut cascodes let the output units' drains rise to vdd. When the cascodes opened, about 0.1 pC left through iout, the output rose to 4.9 uA 2 us after act and fell back to 3.9 uA (tt). In sleep the output units' drains are now tied to the diode unit's drain (Mhold), which sits at their active VSD.
- **Stalled transients at 125 C.** With the long PMOS stacks in the cell, the cal deck stopped at 0.07 ns of the supply ramp at ff_hot, ff_highrc and fs_hot (timestep too small). Removing either the keep-alive stack or the bias diodes cleared it, and so did 5 fF from each inner node of those stacks to vdd, the estimate of their well and wire, as on the trim's legs. They are in the schematic.
- **Supply rejection in the active range.** With the cell after the trim, the decision-weighted rejection of the 10x output against 20 uA/V was -23.27 dB at ss_cold (psrr bench), 1.3 dB worse than the sleep range's. The cell's own share was all VSG ripple on the PMOS gate line (about 1 mV/V at 40 kHz into 0.29 mS of output units), and zero-volt probes on every terminal at ni showed 12.5 nA/V injected, almost all through capacitors that follow the supply: the NMOS output cascodes' Cgd to pg (54%), the NMOS output units' Cgd (16%), the bias sinks (14%) and the active switch's gate (12%). Halving the bias sinks and resizing the NMOS cascodes moved ss_cold by 0.1 dB at most. A 0.25 pF MIM capacitor from vdd into the NMOS output cascodes' source supplies the same capacitive current that their drain draws from pg, so that pg no longer carries it. The figure is now -24.81 dB at ss_cold and within 0.3 dB of the sleep range's at every corner (`signoff sim signoff/jacur.toml psrr` at the seven corners). 0.2 and 0.3 pF gave -24.35 and -24.91 dB; the next larger capacitor would also cancel part of the trim's own ripple, which is not its purpose.
- **Current into the output pin after act rises.** For about 2.5 us after act rises the sleep switch is open and the output cascodes do not yet conduct, because their gate falls from its charge-shared 1.46 V to their bias as the PMOS gate line slews. That fall coupled through the cascodes' Cgd and pulled up to 2 nA out of the load (0.011% of 20 uA at ss_cold). A capacitor from actbd to the cascodes' gate (150 to 400 fF) still left 0.001 to 0.009%. A 12 nA bleed from the trim's gate line into iout in the active range (pfet W=1 L=20 on vgo, switched by actbd) keeps the output sourcing through that time, at +0.06% on the active output and the ratio. Switched alone, its channel charge landed on vgo and dipped the sleep output by 0.26 to 0.38% for 10 us after act fell. A dummy gate on vgo (W=1 L=6, source and drain on act) returns that charge at the same edge, and the residual is +0.003%. The least current into the load after the first 100 ns is now 6 nA (ss_cold) to 15 nA (ff_hot).

### The active range in the rig benches

The trim rig (tc, line, trim_legs and model benches) has the range cell after the trim, as the top level does, with act from a source so that one ngspice session sweeps the sleep range and then the active range at the locked code. In the sleep range the cell moved some figures by more than the solver's noise (`signoff sim signoff/jacur.toml tc --corner tt` before and after):

- At 125 C about 0.38 nA more reaches iout (tt), most likely the junction leakage of the p+ drains that the cell adds on iout (the output cascodes and the sleep switch's PMOS). It lowers the tempco at tt from 19.06 to 17.90 ppm/C and moves the locked error at ff_hot from 0.621 to 0.641%. At 27 C codes and errors are unchanged within 0.0005%.
- The sleep switch drops 12 to 15 mV from -40 to 125 C, which moves the output by about -3.5 ppm, because the trim's output impedance is high.
- The model's half-unit drift absorbs the leakage, so its weight residual went from 0.039 to 0.29%. No row uses it, and the model's agreement over temperature is unchanged (0.048% at tt).

The cell's keep-alive stack slows gmin stepping at every operating point of the rig: the tc bench at tt went from 13,026 to 19,887 Newton iterations with the sleep sweep alone, and the active sweep adds about 9,700. `.option itl2=20` in the rig takes the tc bench from 40,599 to 29,547 iterations and the model bench by about a quarter, and printed the same figures in all 34 tc runs at tt and ss_cold with their samples and in the tc, line, trim_legs and model benches at the other corners that were run (swept points within 5e-9 of their value). A tc run now takes 32 to 58 s of CPU at tt against 15 to 19 s before, and a model run 198 to 221 s against 122 to 131 s (single runs, with other work on the machine).

The first sign-off run with the active range (.ci/run at 6faa0d1) took 1719 s of make test, against 1087 s before, with 12,300 CPU s in the specification stage (tc 87 runs at 45 s, model 7 at 272 s, cal_mismatch 80 at 23 s, dip 2 at 536 s, ripple_cal 28 at 27 s, compliance 7 at 69 s, ripple_lock 14 at 34 s, dip_recovery 14 at 30 s). Two cuts followed. The tc bench sweeps the active range every 15 C instead of every 5 C, which moved tempco_active by 0.002 ppm/C at tt, 0.21 ppm/C at ss_lowrc (45.17 to 44.96) and 0.06 ppm/C at ss_cold (`signoff sim signoff/jacur.toml tc compliance --corner tt,ss_lowrc,ss_cold`). The compliance bench steps iout by 50 mV instead of 20 mV; its worst points lie at the ends of the sweep, and both figures came out equal at those three corners. A tc run took 31 to 33 s and a compliance run 13 to 41 s there, with six runs sharing the machine. .ci/run in a fresh clone at 5731a12 then took 1390 s of make test (specification stage 1273 s, against 1585 s at 6faa0d1).
