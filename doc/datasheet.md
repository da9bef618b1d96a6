# jacur: 2.0 uA calibrated current reference, SKY130

jacur sources a 2.0 uA reference current for the sleep domain of a SKY130 PMIC, and 20.0 uA from the same calibration while its pin act is high, for the PMIC's active mode. Two first-order cores with opposite curvature are added by a fixed a:b summing mirror, so that their curvatures cancel over -40 to 125 C. A 6-bit PMOS trim on the output is set at every wake by a SAR, which compares the output with the PMIC's main reference current. The code then holds with the clock stopped while that reference sleeps.

- 2.0 uA sourced, within ±2% of the reference source at the calibration temperature at every corner
- tempco 19 to 37 ppm/C over -40 to 125 C at the locked code (box method, core extracted)
- 1.7 to 1.95 V supply, 16.0 uA of supply current in sleep at the typical corner
- calibration holds under 50 mV of supply ripple at the 16 frequencies from 10 kHz to 3 MHz that were run, within one code of a quiet calibration
- lock within 133 us of the start of the supply ramp, on a 100 kHz clock
- drawn core of 416.1 x 379.2 um (both cores, op-amps, start-ups and the summing mirror)

The figures above are those of the characteristics table, which names its runs.

```
            vgp1                                       trim[5:0], cal, eq
 +---------------------+  a.Iref1 (5 of 40 units)  +-------------------+
 | core_dn + opamp +   |------------>+---------+    | trim array (6 b)  |--> iout
 | startup             |      ia     |  sum    |vgo | base 96 units,    |
 +---------------------+             |  mirror |--->| binary 1..32,     |--> icmp --+
 | core_up + opamp +   |  b.Iref2    | (fixed  |vco | half unit in run  |           |
 | startup             |------------>|  a:b)   |    +-------------------+           v
 +---------------------+      ib     +---------+       iref --> +-------------------+
            vgp2        (14 of 40 units)                        | current comparator|
                                                                +---------+---------+
                       clk, rst_n, cal_req --> [ SAR (SystemVerilog) ] <--+ cmp
                                                trim[5:0], cal, eq, cal_done, cal_sat
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.95 V |
| iout | out | 2.0 uA (act low) or 20.0 uA (act high) sourced into the load, valid 20 us after cal_done rises or act changes, and from 20 us after the supply is back above 1.7 V after a dip below it that stays at or above 0.6 V and lasts at most 20 us at its low level, with 1 us edges, as the dip rows run. A deeper or longer dip can fail this: a dip to 0 V failed it at tt and ss_cold, one to 0.3 V at ss_cold and, with act high, at tt, a dip to 0.6 V for 100 us with act high at ss_cold, and one to 0.6 V for 500 us with act high at tt and in both ranges at ss_cold (design notes, Deep and long dips), so the PMIC treats such a dip as a power-up |
| iref | in | PMIC reference, 2.0 uA sourced into the pin during calibration; the pin sits at 0.87 to 0.96 V (scratch runs of the comparator, schematic) |
| clk | in | 100 kHz calibration clock with edges of 1 ns at the pin, as the SAR was run on the kit's transistor cells. Its flops of both edges take clk with no buffer, and slower edges can stall the search: with 20 ns edges at tt cal stayed high, so iout carried less than 0.1 nA and cal_done did not rise in the run's 240 us (design notes, SAR on transistor cells) |
| rst_n | in | asynchronous reset, active low; driven from the always-on domain, so that it stays high through a supply dip that stays at or above 0.6 V and lasts at most 20 us at its low level. After a deeper or longer dip the PMIC pulls it low and, once the supply is back, releases it and raises cal_req again, as at power-up |
| cal_req | in | a rising edge starts one calibration, synchronised by two flops; driven from the always-on domain and held high after it |
| cal_done | out | code locked, output steered to iout |
| cal_sat | out | the search ended at code 0 or 63 |
| trim[5:0] | out | locked code |
| act | in | output range: low gives 2.0 uA (sleep), high 20.0 uA (active); static and asynchronous, obeyed with the clock stopped; a change during a calibration takes effect at cal_done |

## Operation

Each core forces its single weak-inversion diode and its eight-fold diode under R_ptat to the same voltage with its own op-amp, so its branch current is a PTAT term plus a VGS term. The first core (core_dn) takes the PTAT term on res_generic_po and the VGS term on res_high_po, the second (core_up) the other way round. Their slopes are each nulled near the middle of the range and their curvatures have opposite signs, so the summing mirror adds 5/40 of the first and 14/40 of the second. Both cores have a start-up that holds the gate line low until the single diode carries 30% of its nominal current.

The sum drives a cascoded output diode, which the trim array copies. The NMOS copy of the sum reaches the diode through a small common-gate shield, so that only that device's edge, and not the copy's wide cascodes, faces the diode's gate line: a capacitance to ground there turns supply ripple into output current, because the diode runs at 0.93 uA. The array holds a base leg of 96 units, binary legs of 1 to 32 units and a half-unit leg. The half unit is steered to a dump while cal is high and to the output afterwards, which centres the quantisation error of the search on zero. One unit carries about 15.8 nA, 0.79% of the output, and the code range covers 1.53 to 2.53 uA at the typical corner (model parameters of the tt run of `make model`).

The trimmed output reaches iout through the range cell. With act low a transmission gate passes it on. With act high it enters a cascoded NMOS mirror of ratio 2, whose output feeds a cascoded PMOS mirror of ratio 5, so 20 uA leave iout from the code that the sleep range locked, with no calibration of its own. The SAR passes act on as act_eff = act and not cal, so the range never changes while the comparator uses the output. In sleep a keep-alive of about 2.5 nA holds both mirrors near their working point, a pre-charge of about 1 uA brings them up while a calibration runs, and the output is cut at the output cascodes' gate. The steering gates are driven with edges of 8 to 25 ns inside the cell, so the switches' charge stays small against 2 uA.

During calibration the output is steered to the comparator node icmp, where a 1:1 NMOS mirror of iref sinks the reference. An inverter chain with an equalising switch across its first stage decides which current is larger. The comparator is powered down while cal is low.

## Calibration sequence

The PMIC ramps vdd, releases rst_n and raises cal_req. The SAR steers the output into the comparator and waits three clocks, synchroniser included, for the cores to settle. It then tries one bit every one and a half clocks from the MSB. Each trial sets its bit with eq high on a clock edge, so that the comparator's first inverter starts at its trip point. eq falls on the next edge, and the comparator integrates the difference of the two currents for a whole clock period until the edge that decides the bit and sets the next one. The trials therefore alternate between rising and falling edges. A window of one period nulls supply ripple at every multiple of the clock frequency. A bit is cleared when the output exceeds iref. After bit 0 the comparator is powered down, the output and the half unit are steered to iout, and cal_done rises on a rising edge.

| Step | Time | Elapsed |
|---|---|---|
| supply ramp | 10 us | 10 us |
| first clock edge after rst_n | up to 10 us | 20 us |
| synchroniser and settling, three clocks | 30 us | 50 us |
| six bit trials, 15 us each, the last one ending on the done edge | 90 us | 140 us |

The worst case above has the first clock edge a whole period after rst_n. In the benches cal_done rises 132.5 us after the start of the ramp.

The PMIC must keep its reference on until cal_done has risen. cal_req may stay high after the lock. Each rising edge of cal_req starts one search from the MSB, also one that interrupts a search under way, and cal_done falls as the search starts and rises as it ends. The code is held by the SAR's flops while vdd is present, so the clock can stop after cal_done. After reset the code is 32, the middle of the range. cal_sat flags a search that ended at either end of the range, where the output may lie outside the limits.

We take the reference in every bench as a cascoded mirror output of 200 Mohm and 1 pF. The calibrated error is quoted against its 2.0 uA, so the 0.23% of it that is lost in that impedance at the pin voltage counts against jacur (0.227 to 0.240% at the seven corners, model bench of the sign-off run below, extracted core).

## Electrical characteristics

Unless noted, each figure gives the least, the typical (tt) and the greatest value over the seven corners below, which span vdd from 1.7 to 1.95 V and the junction from -40 to 125 C, with the reference source of 200 Mohm and 1 pF. The transistor figures come from `signoff run signoff/jacur.toml` at commit ea817f7, run in a working copy on this machine (SIGNOFF PASS, 30 minutes on 8 cores with other simulations sharing the machine). Their source is marked as follows.

- extracted: the drawn core as extracted by Magic, with the trim array, the comparator and the kit inverters as schematics (signoff prints such rows as "met on the schematic", because part of the circuit is schematic)
- schematic: the block alone as a schematic (the comparator in the offset bench)
- model: the real-number model, from the run of `make model` at commit 5025122, except the two rows against the transistors, which come from the sign-off run
- estimate: a small-signal analysis (.noise or .ac), from the run of `make plots` named below or, for the supply rejection, from the psrr bench of the sign-off run, core extracted
- RTL: the SAR's RTL, or its netlist from the stock flow
- extracted (dip): as extracted, with the SAR as its synthesised netlist of the kit's transistor cells, from the run of `make dip` at commit 08b8112 (`signoff sim signoff/jacur.toml dip dip_recovery` at the seven corners, 675 s on 8 cores)

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.95 V | 125 C | low |
| ss_lowrc | ss | 1.7 V | -40 C | low |
| ff_highrc | ff | 1.7 V | 125 C | high |
| fs_cold | fs | 1.7 V | -40 C | typical |
| fs_hot | fs | 1.95 V | 125 C | typical |

Rows marked 3 sigma come from 16 fixed-seed mismatch samples at tt, ss_cold, ff_hot, fs_cold and fs_hot, and give the mean minus and plus 3 sigma at the worst corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Calibrated output current | at the calibration temperature, seven corners | 1.9943 | 2.0021 | 2.0125 | uA | extracted |
| Calibrated output error against the reference | at the calibration temperature, seven corners | -0.29 | +0.10 | +0.62 | % | extracted |
| Calibrated output error against the reference | 3 sigma, mismatch, whole circuit | -0.65 | | +1.02 | % | extracted |
| Calibrated output error over temperature | calibrated at the corner's temperature, then -40 to 125 C, 1000 parts a corner at tt, ss_cold, ff_hot, fs_cold and fs_hot, mean and 3 sigma | -0.93 | +0.12 | +1.50 | % | model |
| Tempco, box method | -40 to 125 C at the locked code, seven corners | 19.0 | 19.0 | 37.3 | ppm/C | extracted |
| Tempco, box method | 3 sigma, mismatch, at tt, ss_cold and ff_hot | | | 55.3 | ppm/C | extracted |
| Tempco, box method | 3 sigma, mismatch, at fs_cold and fs_hot | | | 67.0 | ppm/C | extracted |
| Line regulation | 1.7 to 1.95 V at the locked code, seven corners | +0.18 | +0.21 | +0.24 | %/V | extracted |
| Shift of the output under supply ripple | 50 mV at 43 and 141 kHz, start phases of 0 and 90 deg, calibrated under ripple, then the ripple stopped, seven corners | -0.003 | -0.002 | +0.000 | % | extracted |
| Shift of the output under supply ripple | 50 mV at 43 and then 141 kHz switched on after a quiet calibration, seven corners | -0.002 | -0.002 | -0.000 | % | extracted |
| Calibrated output error after calibration under ripple | 50 mV at 43 and 141 kHz, start phases of 0 and 90 deg, read on a quiet supply, seven corners | -0.20 | +0.10 | +0.62 | % | extracted |
| Output after a supply dip to 1.0 V | 20 us with 1 us edges, worst point 20 to 25 us after vdd is back above 1.7 V, against the output before the dip, SAR as the kit's transistor cells, seven corners | -0.011 | +0.003 | +0.009 | % | extracted (dip) |
| Output after a supply dip to 0.6 V | as above | -0.063 | +0.046 | +0.390 | % | extracted (dip) |
| Overshoot after a supply dip to 1.0 V | peak in the 20 us after vdd is back above 1.7 V, seven corners | +0.03 | +0.03 | +18.4 | % | extracted (dip) |
| Overshoot after a supply dip to 0.6 V | as above | -0.07 | +0.17 | +1.39 | % | extracted (dip) |
| Code through supply dips | SAR as the kit's transistor cells on the dipping supply, rst_n and cal_req high, seven corners | | | | | extracted (dip): locks the cal bench's code and holds it and cal_done at every corner |
| Supply rejection through the decision window | largest product with the one-period window's response, 10 kHz to 3 MHz, share of the output at code 32, seven corners | -27.5 | -26.1 | -24.5 | dB | estimate |
| Output change per volt of supply | at 10 kHz, share of the output at code 32, seven corners | -35.2 | -34.1 | -32.4 | dB | estimate |
| Output change per volt of supply | at 100 kHz, share of the output at code 32, seven corners | -23.9 | -21.6 | -19.4 | dB | estimate |
| Output change per volt of supply | at 1 MHz, share of the output at code 32, seven corners | -14.7 | -12.2 | -8.2 | dB | estimate |
| Untrimmed output at code 32 | seven corners | -13.0 | +1.7 | +19.4 | % | extracted |
| Locked code | seven corners, whole circuit | 11 | 30 | 51 | | extracted |
| Locked code | 3 sigma, mismatch, whole circuit | 11.0 | | 51.9 | | extracted |
| Trim step (LSB) | tt, leg weight from the model bench | | 15.8 | | nA | extracted |
| Trim DNL | seven corners | 0 | +0.0068 | +0.0078 | LSB | extracted |
| Lock time | from the start of a 10 us supply ramp, seven corners | | 132.5 | | us | extracted |
| Comparator input offset | 20 mismatch samples at tt, ss_cold and ff_hot, share of 2.0 uA, the reference source's loss included, decision 10 us after eq falls | -0.32 | | -0.08 | % | schematic |
| Current into the comparator at the MSB sample | against its settled value, power-up from 0 V, seven corners | | | 0.00006 | % | extracted |
| Supply current, sleep | tt, comparator and logic off, output delivered | | 16.0 | | uA | extracted |
| Loop gain at DC, each core's loop | Tian's method, seven corners | 73.5 | 76.3 | 77.3 | dB | extracted |
| Phase margin, first core's loop | seven corners | 73.0 | 74.8 | 75.7 | deg | extracted |
| Phase margin, second core's loop | seven corners | 73.3 | 75.2 | 76.2 | deg | extracted |
| Core current after the worst start-up ramp | 10 us and 1 ms ramps, 5 mismatch samples at every corner, share of the operating point | 99.996 | | 100 | % | extracted |
| Output noise current | 0.1 Hz to 10 kHz, code 32, seven corners | 413 | 474 | 547 | pA rms | estimate |
| Model against the whole circuit | calibrated current, seven corners | -0.0015 | -0.0012 | -0.0009 | % | model |
| Model against transistors over temperature | at the locked code and one code either side, -40 to 125 C between the fit's temperatures, worst point, seven corners | -0.052 | +0.048 | +0.064 | % | model |
| Setup slack of the SAR | stock flow, slow and fast libraries, 5% derate, both clock edges | 2996 | | | ns | RTL |
| Hold slack of the SAR | stock flow, slow and fast libraries, 5% derate | 0.098 | | | ns | RTL |
| Area of the drawn core | `signoff run signoff/jacur_core.toml` at commit 1af1e69 | | 0.158 | | mm² | layout |

The typical column is the tt corner. The two rows of the model against the transistors come from the model bench of the same sign-off run, which compares the model with the whole circuit's own calibration and with the transistors' sweep at the locked code. The tempco under mismatch is wider at the fs corners because fs has a nominal slope of its own, about -23 ppm/C, on which each part's slope adds (design notes, Op-amp bias and loop gain). The untrimmed output misses the specification's stretch row of ±10% at four corners. Both cores scale with the same two poly sheets, so the resistor corners move the output together, and the trim range (-19.5% to +33%) absorbs it. The ripple is a 50 mV sine (100 mV peak to peak) on the supply at the two frequencies where the supply rejection through the decision window peaks, and its rows compare the locked output's mean over whole periods with and without it at the same code. Under ripple at fs_cold the calibration locks one code above a quiet one (27 against 26), and at ff_highrc with a start phase of 90 degrees 52 against 51, which the error rows include.

### Active range

The active range takes the code that the sleep range locked and multiplies the trimmed output by ten. These figures come from `signoff run signoff/jacur.toml` at commit 5731a12, run by .ci/run in a fresh clone (SIGNOFF PASS), with the drawn core as extracted and the trim array, the range cell, the comparator and the kit inverters as schematics. Each gives the least, the typical (tt) and the greatest value over the seven corners above, unless noted.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Active output current | 20 to 25 us after act rises, seven corners | 19.959 | 20.049 | 20.174 | uA | extracted |
| Active output error against 10 x 2.0 uA | as above | -0.21 | +0.25 | +0.87 | % | extracted |
| Active output error against 10 x 2.0 uA | 3 sigma, mismatch, at tt, ss_cold and ff_hot | -0.96 | | +1.60 | % | extracted |
| Active output error with act high from the start | 20 to 25 us after cal_done, seven corners | -0.21 | +0.25 | +0.87 | % | extracted |
| Ratio of the range cell alone | 2.0 uA in, iout at vdd - 0.5 V, against 10, seven corners | -0.03 | +0.10 | +0.16 | % | schematic |
| Range change, either way | deviation from the final value from 20 us after the act edge, seven corners | | | 0.00004 | % | extracted |
| Overshoot or undershoot of a range change | from the first crossing of the final value, seven corners | | | 0.07 | % | extracted |
| Current into the output pin during a range change | after the first 100 ns of an act edge, seven corners | | 0 | | | extracted |
| Tempco, box method, active output | -40 to 125 C at the locked code, 15 C steps, seven corners | 17.9 | 17.9 | 45.0 | ppm/C | extracted |
| Tempco, box method, active output | 3 sigma, mismatch, at tt, ss_cold, ff_hot, fs_cold and fs_hot | | | 60.6 | ppm/C | extracted |
| Line regulation, active output | 1.7 to 1.95 V at the locked code, seven corners | +0.34 | +0.43 | +0.57 | %/V | extracted |
| Output compliance, sleep range | iout from 0.2 V to vdd - 0.5 V against its value at 0.6 V, 1.7 V supply, seven corners | -0.013 | -0.004 | -0.002 | % | extracted |
| Output compliance, active range | as above | -0.090 | -0.070 | +0.175 | % | extracted |
| Supply rejection through the decision window, active output | as in the sleep row, against 20 uA/V, seven corners | -27.9 | -26.5 | -24.8 | dB | estimate |
| Shift of the active output under supply ripple | 50 mV at 43 and then 141 kHz after a quiet calibration, seven corners | -0.002 | | +0.001 | % | extracted |
| Active output after a supply dip to 1.0 V | act high, worst point 20 to 25 us after vdd is back above 1.7 V, SAR through d_cosim, seven corners | -0.15 | | +0.02 | % | extracted |
| Active output after a supply dip to 0.6 V | as above | -0.87 | | +0.15 | % | extracted |
| Supply current, active | tt, 20.4 uA delivered at code 32, comparator and logic off | | 40.8 | | uA | extracted |
| Range cell's own supply current, sleep | tt, 27 C | | 9.6 | | nA | schematic |
| Headroom of the range cell | least \|VDS\| - \|VDSAT\| at ss_cold, 1.7 V, iout at 1.2 V (at 1.65 V: 57.4 mV) | 57.9 | | | mV | schematic |

The active output is valid 20 us after cal_done rises with act high, or after act changes. The range cell adds its keep-alive (about 2.5 nA) and, in the active range, a 12 nA bleed that keeps the output sourcing while the mirrors slew; both are inside the ratio above. The model's ratio at tt is 10.015 (model bench of the same run). The range cell's rows marked schematic come from the cell alone, fed by an ideal 2.0 uA source and one trim unit for its gate line (range bench).

## Typical characteristics

Each plot names its run and commit in its footnote. They come from one run of `make plots` at commit b61fc93 (`signoff sim scripts/datasheet.toml tc line stb cal noise psrr` at the seven corners, without mismatch, 103 s on 8 cores).

![Output current against temperature](plot_tc.png)

Output current against temperature at the locked code, at each corner (core extracted, trim array and comparator schematic). The code is locked at the corner's own temperature and held over the sweep.

![Output current against supply](plot_line.png)

Output current against supply at the locked code, at each corner (core extracted).

![Output through a range change](plot_range.png)

Output current through a range change at each corner: act rises at 150 us, after the lock and the sleep reading, and falls at 175 us (cal bench at commit 749e392, `signoff sim scripts/datasheet.toml cal` at the seven corners, core extracted, range cell schematic). The output leaves 2.0 uA within the first 100 ns, passes 1 uA 2.9 to 3.2 us after the edge as the NMOS and PMOS gate lines take their working point, and stays within 0.1% of its final value from 9.4 to 11.7 us after the edge. After act falls it is within 1% of 2.0 uA in 0.1 us.

![Supply ramp, start-up and search](plot_startup.png)

Supply ramp, start-up and search at tt (whole circuit with the SAR RTL through d_cosim, core extracted). The code trace is drawn once the supply passes half its final value. At the lock, as cal falls and the output is steered to iout, the output current shows a spike of -6.5 uA about 0.1 ns wide (0.9 fC), then an overshoot to 3.3 uA that is within 1% of its final value 12 ns later (1.7 fC in all; read from the waveforms of `make sim` at tt).

![Loop gain and phase](plot_loops.png)

Gain and phase of both op-amp loops at tt, each broken by Tian's method (core extracted).

![Output noise current density](plot_noise.png)

Output noise current density at each corner with the code held at 32. This is an estimate from a small-signal .noise analysis: ngspice has no periodic noise analysis, so the clocked comparator and the SAR are left out. The noise integrates to 413 to 547 pA rms from 0.1 Hz to 10 kHz, about 0.025% of the output, and is 60 to 80 pA/sqrt(Hz) at 1 Hz (run of `make plots`, core extracted).

![Supply rejection of the output current](plot_psrr.png)

Output current change per volt of supply at each corner, as a share of the output's own current (0 dB is the whole output per volt), with the code held at 32 and the output steered to its load. This is an estimate from a small-signal .ac analysis of the core and the trim array: it leaves out the comparator and the SAR, and it cannot show a shift of the output's mean under large ripple, which the ripple benches measure. A decision of the search integrates the output against the reference for one clock period, so ripple reaches the code through this rejection times the window's response, sin(pi f T)/(pi f T) with T = 10 us. The legend gives the largest product from 10 kHz to 3 MHz, which the row psrr_decision holds at -24 dB or less. It peaks at 36 to 45 kHz. At 1 MHz, where the window nulls the ripple, most of what is left comes through the trim array's junctions to its n-well.

![Output through supply dips](plot_dip.png)

Output current and supply through a dip to 1.0 V and then to 0.6 V, each for 20 us with 1 us edges, after the calibration, at tt and at ff_highrc, where the output is furthest from its value 20 us after the 0.6 V dip (whole circuit with the SAR as the kit's transistor cells on the dipping supply, core extracted). The shaded bands are ±1% of the output before each dip, from 20 us after the supply is back above 1.7 V. At ff_highrc the cores keep running at 1.0 V, and the output's gate line lags the rising supply, so the output overshoots by 17% and settles over about 10 us. After 0.6 V both cores restart from zero. From `make dip` at commit 08b8112, whose table is in the design notes.

![Calibration under supply ripple](plot_ripple.png)

Output error on a quiet supply after a calibration under 50 mV of supply ripple, against the ripple's frequency, at tt, ss_cold, fs_cold and ff_hot and at start phases of 0 and 90 degrees (whole circuit with the SAR RTL through d_cosim, core extracted). The ripple is stopped after the lock, so a code that the ripple moved shows as an error. The code moves by one step at most, and the error stays between -0.46 and +0.62%. From `make ripple` at commit 854f434 (128 runs), whose table is in the design notes.

## Real-number model

The model (model/jacur_model.sv) holds each core's current as a cubic in temperature about the corner's temperature, the a:b sum, the trim array's measured leg weights, half unit and output path, each with a cubic drift about the same temperature, the comparator's offset in a decision made 10 us after eq falls, the share of the reference lost in the source, and the SAR's own RTL. The model bench (benches/model_bench.py) simulates the blocks at the corner and writes those parameters, then runs the model in Icarus. It compares the model's calibrated current with the whole circuit's own calibration (the cal deck's transient with the d_cosim SAR), and the model's output from -40 to 125 C with the transistors' at the same code. `make model` repeats the block simulations for 16 fixed-seed mismatch samples at each corner, where the whole-circuit comparison is left out, and runs the model over parts drawn with the samples' spread.

![Locked code over mismatch](model_codes.png)

![Calibrated error over mismatch and temperature](model_error.png)

Locked code and calibrated output error of 1000 model parts a corner (model). The parts are drawn with the spread of 16 fixed-seed mismatch samples of the block simulations at each corner, correlations included, and each part is calibrated at the corner's temperature and then swept over -40 to 125 C. The model leaves out the supply, so the error is at the corner's own supply.

| Corner | Locked code, mean and 3 sigma | Error over -40 to 125 C, mean and 3 sigma | Worst error of a part, mean + 3 sigma |
|---|---|---|---|
| tt | 30.0, 27.2 to 32.9 | +0.12%, -0.65 to +0.88% | 0.81% |
| ss_cold | 48.8, 45.0 to 52.6 | +0.15%, -0.69 to +0.99% | 0.99% |
| ff_hot | 12.6, 10.3 to 14.8 | +0.25%, -0.74 to +1.23% | 1.15% |
| fs_cold | 26.5, 23.4 to 29.7 | -0.03%, -0.93 to +0.87% | 1.14% |
| fs_hot | 27.2, 24.8 to 29.7 | +0.60%, -0.29 to +1.50% | 1.72% |

The figures come from `make model` at commit 5025122, with uncommitted edits to this datasheet only (`signoff sim signoff/jacur.toml model --corner tt,ss_cold,ff_hot,fs_cold,fs_hot --samples 16 -j 8`, then scripts/model_histograms.py, which prints them with the histograms; 33 minutes on 8 cores). The model now also holds act and the range ratio with its drift over temperature, and its bench compares both ranges with the whole circuit (model_agreement, worst of the two, 0.0031% at ss_lowrc in the sign-off run at 5731a12, the model's ratio 10.015 at tt). `make model` draws the active range's error beside the sleep range's in model_error.png, but it has not been run since the range was added (about 50 minutes on 8 cores with the slower model bench), so the histograms and the table above are those of the sleep range alone at commit 5025122. The error over temperature is that of a part calibrated at the corner's own temperature and then swept, so it holds the part's tempco over the whole range, which no row of the specification bounds. It is widest at fs_hot, where a part calibrated at 125 C carries the fs corner's nominal slope of about -23 ppm/C and the output path's 0.3% fall above 95 C to the cold end. The trim's weights fall by about 0.3% between 95 and 125 C (scratch sweeps at tt and ff_highrc), which the model holds as a cubic drift of each weight.

## Layout

![Drawn core](jacur_core_layout.png)

The drawn core (`jacur_core`) holds both cores, their op-amps and start-ups, and the summing mirror, placed from the kit's own device generators by layout/jacur_core.tcl. The trim array, the comparator and the SAR stay schematic. Its area is 416.1 x 379 um (0.158 mm²), twice the 0.07 mm² of the area budget in the jacur architecture (section Budgets). The resistor bodies take about 0.041 mm² with their spacing, and the columns that rise to one wiring channel set the rest. `signoff run signoff/jacur_core.toml` gives zero DRC errors in KLayout and Magic and an LVS match.
