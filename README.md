# jacur

jacur is a 2.0 uA curvature-compensated current reference for the sleep domain of a SKY130 PMIC. Two first-order cores with opposite curvature are added by a summing mirror. A 6-bit PMOS trim on the output is set at every wake by a SAR that compares the output with the PMIC's reference current, and the code then holds while that reference sleeps. The supply is 1.7 to 1.95 V and the junction range is -40 to 125 C. For the PMIC's active mode a range cell multiplies the trimmed output by ten while the pin act is high, giving 20.0 uA from the same code.

```
            vgp1                                       trim[5:0], cal, eq           act_eff
 +---------------------+  a.Iref1 (5 of 40 units)  +-------------------+     +-----------+
 | core_dn + opamp +   |------------>+---------+    | trim array (6 b)  |---->| range     |--> iout
 | startup (PTAT on    |      ia     |  sum    |vgo | base 96 units,    |     | x1 or x10 |  2 or 20 uA
 | generic_po, VGS on  |             |  mirror |--->| binary 1..32,     |     +-----------+
 | high_po)            |  b.Iref2    | (fixed  |vco | half unit in run  |--> icmp --+
 +---------------------+------------>|  a:b)   |    +-------------------+           v
 | core_up (roles      |      ib     +---------+       iref --> +-------------------+
 | swapped) + opamp +  |  (14 of 40 units)                      | current comparator|
 | startup             |                                        | equalised inverter|
 +---------------------+                                        | chain             |
            vgp2                                                +---------+---------+
                                                                          | cmp
                  clk, rst_n, cal_req, act --> [ SAR (SystemVerilog) ] <--+
                                     trim[5:0], cal, eq, cal_done, cal_sat, act_eff
```

## Results

The datasheet (doc/datasheet.md) gives the characteristics, the typical curves and the model's histograms. The table below is the specification table of `signoff run signoff/jacur.toml` at commit 5731a12, run by .ci/run in a fresh clone with an empty HOME on this machine (spec/table.md of the run, SIGNOFF PASS, the four planted faults caught; make test took 1390 s, 23.2 minutes, on 8 cores). Every transistor figure comes from the drawn core as extracted (`jacur_core`, both cores, their op-amps and start-ups, and the summing mirror) together with the schematics of the trim array, the range cell, the comparator and the kit inverters, which stay schematic. signoff writes "met on the schematic" for every such row because part of the circuit is schematic. The logic rows come from the RTL and the stock flow. The cells dip rows run the SAR as its synthesised netlist of the kit's transistor cells, at ss_cold and ff_hot only. Every row is met except the untrimmed stretch row, which gates nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code locked, from the start of the supply ramp (typical corner) | at most 150 | 132.53 | us | tt | 132.53 | 132.53 | met on the schematic |
| Calibrated output against the reference source's 2.0 uA, at the calibration temperature (typical corner) | at least -2, at most 2 | 0.1034 | % | tt | 0.1034 | 0.1034 | met on the schematic |
| Code locked, from the start of the supply ramp | at most 150 | 132.53 | us | tt | 132.53 | 132.53 | met on the schematic |
| Calibrated output against the reference source's 2.0 uA, at the calibration temperature | at least -2, at most 2 | 0.64135 | % | ff_hot | -0.28635 | 0.64135 | met on the schematic |
| Comparator input offset as a share of 2.0 uA, under mismatch | at least -0.5, at most 0.5 | -0.32422 | % | ss_cold sample 17 | -0.32422 | -0.082031 | met on the schematic |
| Box-method tempco at the locked code, -40 to 125 C | at most 200 | 37.487 | ppm/C | ss_lowrc | 17.903 | 37.487 | met on the schematic |
| Output change per volt of supply at the locked code, 1.7 to 1.95 V | at least -1, at most 1 | 0.2414 | %/V | ff_highrc | 0.1781 | 0.2414 | met on the schematic |
| Phase margin of the first core's op-amp loop | at least 50 | 72.98 | deg | ss_lowrc | 72.98 | 75.65 | met on the schematic |
| Phase margin of the second core's op-amp loop | at least 50 | 73.273 | deg | fs_cold | 73.273 | 76.15 | met on the schematic |
| First core's current after the worst start-up ramp, as a share of its operating point, under mismatch | at least 90 | 99.998 | % | ss_cold sample 4 | 99.998 | 100 | met on the schematic |
| Second core's current after the worst start-up ramp, as a share of its operating point, under mismatch | at least 90 | 99.919 | % | ss_cold sample 3 | 99.919 | 100 | met on the schematic |
| Supply current with the comparator and logic off, output delivered | at most 23 | 15.999 | uA | tt | 15.999 | 15.999 | met on the schematic |
| Calibrated current of the model against the transistors | at least -1, at most 1 | 0.0031 | % | ss_lowrc | -0.0014 | 0.0031 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the self-checking logic bench | at least 100 | 31981 |  | tt | 31981 | 31981 | met |
| Unknown output bits after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 2995.7 | ns | tt | 2995.7 | 2995.7 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.09 | ns | tt | 0.09 | 0.09 | met |
| Box-method tempco at the typical corner after extraction | at most 60 | 17.903 | ppm/C | tt | 17.903 | 17.903 | met on the schematic (stretch) |
| Untrimmed output at the mid code against 2.0 uA | at least -10, at most 10 | 19.361 | % | ss_lowrc | -12.995 | 19.361 | missed on the schematic (stretch) |
| Readings after the two dips at which the code or cal_done differs from the lock, SAR as the kit's transistor cells on the dipping supply | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Code locked by the SAR as the kit's transistor cells, less the code that the cal bench's logic locks on the same rig | at least 0, at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 1.0 V, SAR as the kit's transistor cells, worst point | at least -1, at most 1 | -0.10602 | % | ss_cold | -0.10602 | -0.013265 | met on the schematic |
| Output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 0.6 V, SAR as the kit's transistor cells, worst point | at least -1, at most 1 | -0.3044 | % | ss_cold | -0.3044 | -0.062898 | met on the schematic |
| Box-method tempco at the locked code, -40 to 125 C, with fixed-seed mismatch | at most 200 | 67.616 | ppm/C | fs_hot, 3sigma of 16 samples | -0.22789 | 67.616 | met on the schematic |
| Code locked by the trim search, with fixed-seed mismatch, inside the trim range | at least 1, at most 62 | 9.7612 |  | ff_hot, 3sigma of 16 samples | 9.7612 | 52.815 | met on the schematic |
| Code locked by the whole circuit, with fixed-seed mismatch, inside the trim range | at least 1, at most 62 | 53.738 |  | ss_cold, 3sigma of 16 samples | 9.7198 | 53.738 | met on the schematic |
| Calibrated output against the reference source's 2.0 uA, with fixed-seed mismatch | at least -2, at most 2 | 1.2661 | % | tt, 3sigma of 16 samples | -0.87247 | 1.2661 | met on the schematic |
| Worst step of the trim against its mean step, from the measured leg weights | at least -0.5, at most 0.5 | 0.0078 | LSB | ss_cold | -0 | 0.0078 | met on the schematic |
| Worst step of the trim against its mean step, from the leg operating points alone | at least -0.5, at most 0.5 | 0.0078 | LSB | ss_cold | -0 | 0.0078 | met on the schematic |
| Output of the model against the transistors at the locked code and one code either side, -40 to 125 C, between the fit's temperatures, worst point | at least -0.5, at most 0.5 | 0.0609 | % | ss_cold | -0.0536 | 0.0609 | met on the schematic |
| Current into the comparator at the MSB sample (code 32) against its settled value, power-up from 0 V | at most 0.1 | 0.00028426 | % | ss_cold | 0 | 0.00028426 | met on the schematic |
| First core's current after the worst start-up ramp, as a share of its operating point, under mismatch, at the crossings | at least 90 | 99.999 | % | fs_cold sample 3 | 99.999 | 100 | met on the schematic |
| Second core's current after the worst start-up ramp, as a share of its operating point, under mismatch, at the crossings | at least 90 | 99.997 | % | fs_cold sample 3 | 99.997 | 100 | met on the schematic |
| Supply rejection that the decision sees, largest \|Y\|.\|H\| from 10 kHz to 3 MHz against 2.0 uA/V (.ac estimate) | at most -24 | -24.529 | dB | ss_cold | -27.542 | -24.529 | met on the schematic |
| Locked output's mean under 50 mV of supply ripple at 43 or 141 kHz, not locked to the clock, against its quiet mean, after a calibration under that ripple from start phases of 0 and 90 deg | at least -0.5, at most 0.5 | -0.0034923 | % | ss_cold ripple_hz=141e3 ripple_phase=0 | -0.0034923 | 0.0018017 | met on the schematic |
| Output on a quiet supply against the reference source's 2.0 uA, after a calibration under 50 mV of supply ripple at 43 or 141 kHz, not locked to the clock, from start phases of 0 and 90 deg | at least -2, at most 2 | 0.6412 | % | ff_hot ripple_hz=43e3 ripple_phase=0 | -0.1844 | 0.6412 | met on the schematic |
| Locked output's mean under 50 mV of supply ripple at 43 and then 141 kHz, not locked to the clock, switched on after a quiet calibration, against its quiet mean | at least -0.5, at most 0.5 | -0.001755 | % | fs_cold ripple_hz=43e3 ripple_second_hz=141e3 | -0.001755 | -0.00025024 | met on the schematic |
| Active output on a quiet supply against 10 x 2.0 uA, after a calibration under 50 mV of supply ripple at 43 or 141 kHz, from start phases of 0 and 90 deg | at least -2, at most 2 | 0.8684 | % | ff_hot ripple_hz=43e3 ripple_phase=0 | -0.0513 | 0.8684 | met on the schematic |
| Active output's mean under 50 mV of supply ripple at 43 and then 141 kHz, switched on after a quiet calibration with act high, against its quiet mean | at least -0.5, at most 0.5 | -0.0018538 | % | fs_cold act_level=1 ripple_hz=43e3 ripple_second_hz=141e3 | -0.0018538 | 0.0012506 | met on the schematic |
| Output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 1.0 V, against its value before the dip, worst point | at least -1, at most 1 | -0.10721 | % | ss_cold | -0.10721 | 0.0070959 | met on the schematic |
| Output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 0.6 V, against its value before the dip, worst point | at least -1, at most 1 | -0.31953 | % | ss_cold | -0.31953 | 0.13545 | met on the schematic |
| Active output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 1.0 V, against its value before the dip, worst point | at least -1, at most 1 | -0.14793 | % | ss_cold act_level=1 | -0.14793 | 0.016706 | met on the schematic |
| Active output 20 to 25 us after the supply is back above 1.7 V from a 20 us dip to 0.6 V, against its value before the dip, worst point | at least -1, at most 1 | -0.86511 | % | ss_cold act_level=1 | -0.86511 | 0.15323 | met on the schematic |
| Active output 20 to 25 us after act rises, against 10 x 2.0 uA, at the code locked in the sleep range | at least -2, at most 2 | 0.8684 | % | ff_hot | -0.2073 | 0.8684 | met on the schematic |
| Worst deviation of the output from its final value from 20 us after act rises | at most 1 | 4e-05 | % | ff_highrc | 1e-05 | 4e-05 | met on the schematic |
| Worst deviation of the output from its final value from 20 us after act falls | at most 1 | 2e-05 | % | tt | 1e-05 | 2e-05 | met on the schematic |
| Overshoot after act rises, counted from the output's first crossing of its final value | at most 10 | 2e-05 | % | ff_hot | 1e-05 | 2e-05 | met on the schematic |
| Undershoot after act falls, counted from the output's first crossing of its final value | at most 10 | 0.06972 | % | fs_cold | 2e-05 | 0.06972 | met on the schematic |
| Largest current into the output pin after act rises, outside the first 100 ns, against the final value | at most 0 | 0 | % | tt | 0 | 0 | met on the schematic |
| Largest current into the output pin after act falls, outside the first 100 ns, against the final value | at most 0 | 0 | % | tt | 0 | 0 | met on the schematic |
| Active output against 10 x 2.0 uA at the code locked in the sleep range, with fixed-seed mismatch | at least -3, at most 3 | 1.599 | % | ff_hot, 3sigma of 16 samples | -0.96477 | 1.599 | met on the schematic |
| Lock time with act high from the start of the supply ramp | at most 150 | 132.53 | us | tt | 132.53 | 132.53 | met on the schematic |
| Active output 20 to 25 us after cal_done with act high from the start, against 10 x 2.0 uA | at least -2, at most 2 | 0.86845 | % | ff_hot | -0.20725 | 0.86845 | met on the schematic |
| Lock time with act raised at 60 us, during the search | at most 150 | 132.53 | us | tt | 132.53 | 132.53 | met on the schematic |
| Active output 20 to 25 us after cal_done with act raised at 60 us, during the search, against 10 x 2.0 uA | at least -2, at most 2 | 0.2474 | % | tt | 0.2474 | 0.2474 | met on the schematic |
| Output current from 0.2 V to vdd - 0.5 V on iout against its value at 0.6 V, 1x range (act low), 1.7 V supply, worst point | at least -0.5, at most 0.5 | -0.013101 | % | ff_hot vdd=1.7 | -0.013101 | -0.0020444 | met on the schematic |
| Output current from 0.2 V to vdd - 0.5 V on iout against its value at 0.6 V, 10x range (act high), 1.7 V supply, worst point | at least -0.5, at most 0.5 | 0.17454 | % | ss_cold vdd=1.7 | -0.089743 | 0.17454 | met on the schematic |
| Ratio of the range cell's active to sleep output at the top of the compliance range, against 10, 2.0 uA in | at least -0.2, at most 0.2 | 0.16223 | % | fs_hot | -0.032336 | 0.16223 | met on the schematic |
| Least \|VDS\| - \|VDSAT\| of the range cell's mirror units, cascodes and bias branches, 10x range, iout at vdd - 0.5 V; of two equal devices in series on one gate the drain-side one stands for the pair | at least 50 | 57.934 | mV | ss_cold | 57.934 | 57.934 | met on the schematic |
| Range cell's own supply current in the 1x range (act low), 27 C | at most 10 | 9.5906 | nA | tt | 9.5906 | 9.5906 | met on the schematic |
| Supply current in the 10x range (act high) with the comparator and logic off, output delivered | at most 45 | 40.793 | uA | tt | 40.793 | 40.793 | met on the schematic |
| Supply rejection of the 10x range (act high), largest \|Y\|.\|H\| from 10 kHz to 3 MHz against 20 uA/V, the decision window's weight (.ac estimate) | at most -24 | -24.806 | dB | ss_cold | -27.931 | -24.806 | met on the schematic |
| Box-method tempco of the active output at the locked code, -40 to 125 C | at most 200 | 44.963 | ppm/C | ss_lowrc | 17.865 | 44.963 | met on the schematic |
| Box-method tempco of the active output at the locked code, -40 to 125 C, with fixed-seed mismatch | at most 200 | 60.608 | ppm/C | fs_hot, 3sigma of 16 samples | 1.485 | 60.608 | met on the schematic |
| Active output change per volt of supply at the locked code, 1.7 to 1.95 V | at least -1, at most 1 | 0.5711 | %/V | ss_cold | 0.3394 | 0.5711 | met on the schematic |

The rows run at seven corners: tt, ss_cold and ff_hot from the specification, ss_lowrc and ff_highrc (the crossings of passives against transistors: ss at 1.7 V and -40 C with low resistors and capacitors, ff at 1.7 V and 125 C with high ones), and fs_cold and fs_hot (fs at 1.7 V and -40 C, and at 1.95 V and 125 C, typical passives). Rows with "3sigma of 16 samples" are judged on the mean and 3 sigma of 16 fixed-seed mismatch samples at tt, ss_cold, ff_hot, fs_cold and fs_hot, and the table gives mean - 3 sigma and mean + 3 sigma. The model rows compare the real-number model with the whole circuit's own calibration and with the transistors' temperature sweep. The psrr row holds the output's supply rejection weighted by the comparator's one-period decision window, and the three ripple rows put 50 mV on the supply at 43 and 141 kHz, where that product peaks, not locked to the clock and from two start phases (design notes, Supply rejection and the decision window). The active-range rows take the sleep range's code: the cal deck raises act at 150 us and lowers it at 175 us and judges both changes (benches/range_edges.py), cal_act holds act high from the start of the ramp, and the tc, line, ripple, dip, compliance and psrr benches read the 10x output as well. The range bench holds the cell alone (headroom, ratio and its own sleep current). The dip rows calibrate and then dip the supply to 1.0 V and to 0.6 V for 20 us each: dip_recovery at every corner with the SAR through d_cosim, and the dip bench with the SAR as the kit's transistor cells on the dipping supply at ss_cold and ff_hot, whose code must equal the one that the cal bench's logic locks and must survive both dips (design notes, Supply dips; `make dip` runs both at all seven corners). `make crossings` runs the shortest benches at eight more crossings outside CI, and the design notes give its figures. The open items are listed in `signoff/pending`, which CI prints.

## Layout

![jacur_core layout](doc/jacur_core_layout.png)

The drawn core (`jacur_core`) holds both cores, their op-amps and start-ups, and the fixed a:b summing mirror, placed from the kit's own device generators by layout/jacur_core.tcl. Its area is 157,990 um² (416.1 x 379.2 um), from `signoff run signoff/jacur_core.toml` at commit 1af1e69 (in .ci/run), which also gives zero DRC errors in KLayout and Magic and an LVS match. That is twice the plan's 0.07 mm², and signoff/pending lists it. The trim array, the comparator and the SAR stay schematic.

- Each weak-inversion pair is a 5 x 5 array with the single diode in the centre, its eight copies around it and dummies outside.
- Each core's two VGS resistors alternate segment by segment, with R_ptat beside them and a dummy segment at each end. The eight 25 x 25 um MIM units sit over the resistors.
- Each op-amp input pair is crossed, two devices a side, each half in its own n-well tied to the pair's tail, and its loads and sinks are interdigitated.
- Each core's PMOS units (both branches, op-amp tail and bias, and its copy into the sum) form one row with dummies at both ends, mirrored about its middle.
- A substrate ring surrounds the cell, every device group has its own guard ring and well tie, and every port is labelled on metal3.

## Use

The project needs the tools of this machine: the sky130A kit under `PDK_ROOT`, xschem, ngspice with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`. `signoff` is the project's sign-off command. It is not part of this repository, and only a run whose last line is SIGNOFF PASS is signed off.

```
make            # netlists from xschem, the SAR's d_cosim library and its netlist of kit cells
make test       # what CI runs: unit tests, logic self-tests, signoff run, pending list
```

Designer runs:

| Command | Run |
|---|---|
| `make sim` | whole circuit at the typical corner: 10 us supply ramp, start-up, search, then act raised at 150 us and lowered at 175 us; its waveforms in build/sim/jacur_cal.raw (gaw, or xschem raw_read) |
| `make sim CORNER=ss TEMP=-40 VDD=1.7` | the same at another process, temperature and supply |
| `make sim ACT=1` | the same with act high from the start of the ramp (cal_act bench): the search runs in the sleep range and the output leaves at 20 uA from cal_done; its waveforms in build/sim/jacur_cal_act.raw, with act in v(act) |
| `make sim CORNER=fs TEMP=-40 VDD=1.7 RIPPLE_MV=50 RIPPLE_HZ=43e3 RIPPLE_PHASE=90` | the calibration under supply ripple of that amplitude, frequency and start phase (ripple_cal bench), stopped after the lock; its waveforms in build/sim/jacur_ripple_cal.raw, with the rippled supply in v(vdd) |
| `make tc CORNER=ff` | trim search, then the output over -40 to 125 C |
| `make flow` | the SAR through the stock OpenROAD flow on sky130_fd_sc_hd |
| `make model` | the model bench at tt, ss_cold, ff_hot, fs_cold and fs_hot with 16 fixed-seed mismatch samples, then 1000 model parts a corner: code and error histograms, printed and drawn in doc/model_codes.png and doc/model_error.png (33 minutes on 8 cores) |
| `make plots` | the datasheet's benches (tc, line, stb, cal, noise, psrr) at the seven sign-off corners in one run in build/plots/run, then doc/plot_tc.png, plot_line.png, plot_startup.png, plot_loops.png, plot_noise.png, plot_psrr.png and plot_range.png drawn from it, each footnoted with its run's command, corners and commit |
| `make plots-draw` | the plots again from the last run, without simulating |
| `make logic` | lint, d_cosim deck, deck of the SAR as the kit's transistor cells (about 8 CPU minutes), self-checking bench and reset test of the SAR |
| `make ripple` | the calibration under 50 mV of supply ripple at 16 frequencies from 10.3 kHz to 2.93 MHz, start phases of 0 and 90 degrees, at tt, ss_cold, fs_cold and ff_hot, in build/ripple/run, then its table (ripple_table.md in the run) and doc/plot_ripple.png (128 runs, 16 minutes at RIPPLE_JOBS=7 on this machine) |
| `make dip` | both dip benches (dip_recovery with the SAR through d_cosim, dip with the SAR as the kit's transistor cells) at the seven sign-off corners in build/dip/run: a calibration, then 20 us supply dips to 1.0 V and 0.6 V; then their table (dip_table.md in the run) and doc/plot_dip.png at tt and the corner of the largest recovery error |
| `make crossings` | cal, stb, startup, offset, tc, psrr and dip_recovery at eight crossings beyond the sign-off corners, eight fixed-seed samples where a bench has mismatch, in build/crossings (12 minutes on 8 cores) |

CORNER is tt, ss, ff or fs and picks the sign-off corner of that process (fs picks fs_cold) with its resistor and capacitor corner. TEMP must lie in -40 to 125 C and VDD in 1.7 to 1.95 V. `make layout` draws the core (both cores, their op-amps and start-ups, and the a:b summing mirror) with a Magic script that places the kit's own device generators. `make drc`, `make lvs` and `make pex` check it through signoff (KLayout and Magic DRC, netgen LVS, Magic extraction), and `make layout-png` redraws the picture below. `make model` and `make plots` put matplotlib from PyPI, pinned in scripts/plot-requirements.txt, into build/venv; scripts/datasheet.toml adds the noise bench (an estimate from small-signal .noise) to the sign-off configuration, and CI does not run it. The PSRR bench (an estimate from .ac) is part of the sign-off configuration, because its rejection weighted by the decision window is a row. `build/venv/bin/python3 scripts/plots.py FOLDER --only tc --doc DIR --command 'signoff sim ...'` draws from a run made by hand, such as one bench at one corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.95 V |
| iout | out | 2.0 uA (act low) or 20.0 uA (act high) sourced into the load, valid 20 us after cal_done rises or act changes, and from 20 us after the supply is back above 1.7 V after a dip below it that stays at or above 0.6 V and lasts at most 20 us at its low level, with 1 us edges, as the dip rows run. A deeper or longer dip can fail this: a dip to 0 V failed it at tt and ss_cold, one to 0.3 V at ss_cold and, with act high, at tt, a dip to 0.6 V for 100 us with act high at ss_cold, and one to 0.6 V for 500 us with act high at tt and in both ranges at ss_cold (design notes, Deep and long dips), so the PMIC treats such a dip as a power-up |
| iref | in | PMIC reference, 2.0 uA sourced into the pin during calibration; the pin sits at 0.87 to 0.96 V (scratch runs of the comparator, schematic) |
| clk | in | 100 kHz calibration clock with edges of 1 ns at the pin, as the SAR was run on the kit's transistor cells. Its flops of both edges take clk with no buffer, and slower edges can stall the search: with 20 ns edges at tt cal stayed high, so iout carried less than 0.1 nA and cal_done did not rise in the run's 240 us (design notes, SAR on transistor cells) |
| rst_n | in | asynchronous reset, active low; driven from the always-on domain, so that it stays high through a supply dip that stays at or above 0.6 V and lasts at most 20 us at its low level. After a deeper or longer dip the PMIC pulls it low and, once the supply is back, releases it and raises cal_req again, as at power-up |
| cal_req | in | a rising edge starts one calibration; driven from the always-on domain and held high after it |
| cal_done | out | code locked, output steered to iout |
| cal_sat | out | the search ended at code 0 or 63 |
| trim[5:0] | out | locked code (trim5 to trim0) |
| act | in | output range: low gives 2.0 uA (sleep), high 20.0 uA (active); static and asynchronous, obeyed with the clock stopped, and taken up at cal_done if it changes while a calibration runs |

The PMIC raises cal_req once a wake, after rst_n, and must wait for cal_done to fall and rise again before it lets its reference sleep. The benches take the reference as a cascoded mirror output of 200 Mohm and 1 pF, and the calibrated error is against its 2.0 uA, so the 0.23% lost in that impedance at the pin voltage counts.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and jacur_core (the trim array and the range cell are written by their scripts) |
| layout/ | Magic script of the drawn core and its plot script |
| spice/ | top level jacur, its analog part jacur_analog, and jacur_cells with the SAR as the kit's transistor cells, hand-written |
| rtl/ | SAR and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the analog path around the SAR, and its run harness |
| benches/ | ngspice decks, the rigs that they share, the trim-search script and the model bench |
| signoff/ | configurations (jacur, and jacur_core for the drawn core), locked limits, pending list |
| scripts/ | make's condition checks, the writer of the SAR's cell netlist, the crossings and datasheet configurations, the plot and model histogram scripts, the raw file reader |
| tests/ | unit tests, logic benches, planted faults, the model parameters that the logic bench reads (tests/cases/) |
| flow/ | OpenROAD configuration of the SAR, Yosys script of its cell netlist |
| doc/ | datasheet, design notes and design review, and the plots |
