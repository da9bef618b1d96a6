* jacur SAR as sky130_fd_sc_hd transistor cells: lock on fixed threshold codes
*
* Run from the project's root after `make build/spice/jacur_sar_cells.spice`,
* through tests/logic/run_cells.sh, which gives ngspice the kit's start-up
* settings (ngbehavior=hsa). For each threshold it prints `code = N` and
* `lock_us = T`, and it exits non-zero on a miss.
*
* The inputs, act among them, and the comparator stand-in are those of
* sar_cosim.sp, so both decks must lock at the same edge. The cells reset at once, so the code reads
* 32 from t = 0, and every output moves after the cells' own delays.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/spice/jacur_sar_cells.spice

.param VDD=1.8 THRESH=37
.temp 27
* The default chgtol (1e-14 C) is above the charge of a cell node (a few fC), so the step
* control let nanosecond steps pass over the clock edges and a falling-edge
* flop lost its state at THRESH=12. 1e-15 passed as well, in two thirds of the time.
.options method=gear chgtol=1e-16

* ---- supply and inputs through 1 kohm -----------------------------------
Vdd    vdd     0 {VDD}
* 100 kHz clock, rising edges at 2.5 us + k*10 us. Its edges take 1 ns, where
* rst_n and cal_req take 20 ns, because the netlist has no clock buffer. With
* 20 ns edges on the flops' clock pins the state flops missed SETTLE1 at 22.5 us.
Vclk   clk_s   0 PULSE(0 {VDD} 2.5u 1n 1n 4.999u 10u)
Vrst   rst_s   0 PWL(0 0 10u 0 10.02u {VDD})
Vreq   req_s   0 PWL(0 0 12u 0 12.02u {VDD})
Vact   act_s   0 PWL(0 0 4u 0 4.02u {VDD} 7u {VDD} 7.02u 0 60u 0 60.02u {VDD} 150u {VDD} 150.02u 0)
Rclk   clk_s   clk     1k
Rrst   rst_s   rst_n   1k
Rreq   req_s   cal_req 1k
Ract   act_s   act     1k
Cclk   clk     0 5f
Crst   rst_n   0 5f
Creq   cal_req 0 5f
Cact   act     0 5f

* ---- SAR logic ----------------------------------------------------------
Xsar vdd 0 clk rst_n cal_req cmp act cal_sat cal_done eq cal trim5 trim4 trim3 trim2 trim1 trim0
+    act_eff jacur_sar_cells

* ---- comparator stand-in --------------------------------------------------
* code from the trim outputs; cmp high while code > THRESH
Bcode code 0 V = 32*v(trim5)/{VDD} + 16*v(trim4)/{VDD} + 8*v(trim3)/{VDD}
+              + 4*v(trim2)/{VDD} + 2*v(trim1)/{VDD} + v(trim0)/{VDD}
Bcmp  cmp_s 0 V = v(code) > {THRESH} + 0.5 ? {VDD} : 0
Rcmp  cmp_s cmp 1k
Ccmp  cmp   0 5f

.save v(code) v(cal) v(eq) v(cal_done) v(cal_sat) v(act_eff)
* the step limit of 1 us leaves the edges to the time-step control
.tran 1u 170u

.control
set noaskquit
set num_threads=1
set failures = 0
foreach thresh 37 12
  alterparam THRESH = $thresh
  reset
  run
  rusage time traniter tranpoints

  * a failed meas leaves its vector alone, so each one starts at a value that fails
  let code_rst = -1
  let cal_up = -1
  let eq_first = -1
  let eq_last = -1
  let lock_s = -1
  let cal_dn = -1
  let code_end = -1
  let sat_end = 9
  let eq_max = 9
  let act_up = -1
  let act_dn = -1
  let act_held = 9
  let act_lock = -1
  let act_off = -1
  meas tran code_rst find v(code) at=9u
  meas tran cal_up   when v(cal)=0.9 rise=1
  meas tran eq_first when v(eq)=0.9 rise=1
  meas tran eq_last  when v(eq)=0.9 rise=6
  meas tran lock_s   when v(cal_done)=0.9 rise=1
  meas tran cal_dn   when v(cal)=0.9 fall=1
  meas tran code_end find v(code) at=165u
  meas tran sat_end  find v(cal_sat) at=165u
  meas tran eq_max   max v(eq) from=135u to=165u
  meas tran act_up   when v(act_eff)=0.9 rise=1
  meas tran act_dn   when v(act_eff)=0.9 fall=1
  meas tran act_held max v(act_eff) from=61u to=132u
  meas tran act_lock when v(act_eff)=0.9 rise=2
  meas tran act_off  when v(act_eff)=0.9 fall=2
  let code_lock = floor(code_end + 0.5)
  let lock_us = lock_s*1e6
  let act_lock_us = act_lock*1e6
  let bad = $failures
  echo "thresh = $thresh"
  echo "code = $&code_lock"
  echo "lock_us = $&lock_us"
  echo "act_lock_us = $&act_lock_us"

  * same edges as sar_cosim.sp: cal at 22.5 us, first eq at 42.5 us,
  * sixth eq at 117.5 us, lock at 132.5 us
  if abs(code_rst - 32) > 0.01
    echo "FAIL: code in reset $&code_rst, not 32"
    let bad = bad + 1
  end
  if code_lock <> $thresh
    echo "FAIL: locked code $&code_lock, not $thresh"
    let bad = bad + 1
  end
  if abs(lock_us - 132.5) > 0.1
    echo "FAIL: lock_us $&lock_us, not 132.5"
    let bad = bad + 1
  end
  if abs(cal_up*1e6 - 22.5) > 0.1
    echo "FAIL: cal rose at $&cal_up, not 22.5 us"
    let bad = bad + 1
  end
  if abs(cal_dn - lock_s) > 0.1e-6
    echo "FAIL: cal fell at $&cal_dn, not with cal_done"
    let bad = bad + 1
  end
  if abs(eq_first*1e6 - 42.5) > 0.1
    echo "FAIL: first eq at $&eq_first, not 42.5 us"
    let bad = bad + 1
  end
  if abs(eq_last*1e6 - 117.5) > 0.1
    echo "FAIL: sixth eq at $&eq_last, not 117.5 us"
    let bad = bad + 1
  end
  if eq_max > 0.1
    echo "FAIL: eq high after lock"
    let bad = bad + 1
  end
  if sat_end > 0.1
    echo "FAIL: cal_sat high at code $thresh"
    let bad = bad + 1
  end
  * act_eff follows act in reset, is held low from act's rise at 60 us until
  * cal falls at the lock, then follows act's fall at 150 us
  if abs(act_up*1e6 - 4.01) > 0.1
    echo "FAIL: act_eff rose at $&act_up, not 4 us in reset"
    let bad = bad + 1
  end
  if abs(act_dn*1e6 - 7.01) > 0.1
    echo "FAIL: act_eff fell at $&act_dn, not 7 us in reset"
    let bad = bad + 1
  end
  if act_held > 0.1
    echo "FAIL: act_eff high during the search"
    let bad = bad + 1
  end
  if abs(act_lock - lock_s) > 0.1e-6
    echo "FAIL: act_eff rose at $&act_lock, not with cal_done"
    let bad = bad + 1
  end
  if abs(act_off*1e6 - 150.01) > 0.1
    echo "FAIL: act_eff fell at $&act_off, not 150 us"
    let bad = bad + 1
  end
  set failures = "$&bad"
  destroy all
end
if $failures > 0
  echo "sar_cells: FAIL ($failures)"
  quit 1
end
echo "sar_cells: PASS"
quit 0
.endc
.end
