* jacur SAR through d_cosim (Verilator): lock on a fixed threshold code
*
* Run from the project's root after `make build/cosim/jacur_sar.so`:
*     ngspice -b tests/logic/sar_cosim.sp
* It prints `code = N` and `lock_us = T` and exits non-zero on a miss.
*
* The comparator is a stand-in: cmp = 1 (output current above the reference)
* when the code on trim[5:0] exceeds THRESH, so the SAR must lock THRESH.
* act is raised in reset, lowered, raised again in the middle of the search
* and lowered after the lock: act_eff follows it except while cal is high.
*
* Hazards met while building this deck:
* - The path in simulation="..." is taken from the folder ngspice runs in
*   (here the project's root), not from this file's folder.
* - d_cosim's Verilator shim keeps its state in static variables: one instance
*   of a given .so in a deck.
* - vlnggen names the library after the first argument ending in ".v"; with
*   only .sv files it writes a file called ".so" and still exits 0.
* - A vector port's nodes are listed MSB first: [a b] on `input [1:0] in`
*   gives in[1] = a, in[0] = b.
* - Verilator is two-state and the shim drops UNKNOWN inputs: an input between
*   in_low and in_high is ignored until it reaches the other level.
* - Verilator starts every flop at 0 and sees no falling edge on a rst_n that
*   is low from t = 0, so in d_cosim the reset takes effect at the first rising
*   clock edge (trim reads 0, not 32, until then). The clock must run during
*   reset. Icarus and silicon reset at once.
* - d_cosim starts its outputs at 0 and reports a bit only when it changes.
* - The clock edges are placed 2.5 us off the rst_n and cal_req steps so that
*   neither input moves on a clock edge.

.param VDD=1.8 THRESH=37

* ---- inputs, 20 ns edges through 1 kohm -------------------------------
* 100 kHz clock, rising edges at 2.5 us + k*10 us
Vclk   clk_s   0 PULSE(0 {VDD} 2.5u 20n 20n 4.98u 10u)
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

* ---- SAR logic: lines for other decks ----------------------------------
* in  = {clk, rst_n, cal_req, cmp, act}                        (MSB first)
* out = {cal_sat, cal_done, eq, cal, trim5 .. trim0, act_eff}  (MSB first)
asar_in  [clk rst_n cal_req cmp act] [clk_d rst_n_d cal_req_d cmp_d act_d] jacur_sar_adc
asar     [clk_d rst_n_d cal_req_d cmp_d act_d]
+        [cal_sat_d cal_done_d eq_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d act_eff_d]
+        jacur_sar_dc
asar_out [cal_sat_d cal_done_d eq_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d act_eff_d]
+        [cal_sat cal_done eq cal trim5 trim4 trim3 trim2 trim1 trim0 act_eff] jacur_sar_dac
.model jacur_sar_dc  d_cosim simulation="build/cosim/jacur_sar.so"
.model jacur_sar_adc adc_bridge in_low=0.6 in_high=1.2
.model jacur_sar_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+                               t_rise=20n t_fall=20n
* ------------------------------------------------------------------------

* ---- comparator stand-in --------------------------------------------------
* code from the trim outputs; cmp high while code > THRESH
Bcode code 0 V = 32*v(trim5)/{VDD} + 16*v(trim4)/{VDD} + 8*v(trim3)/{VDD}
+              + 4*v(trim2)/{VDD} + 2*v(trim1)/{VDD} + v(trim0)/{VDD}
Bcmp  cmp_s 0 V = v(code) > {THRESH} + 0.5 ? {VDD} : 0
Rcmp  cmp_s cmp 1k
Ccmp  cmp   0 5f

.tran 20n 170u

.control
set noaskquit
run
* trim at reset (mid code), taken after the first clock edge in reset
meas tran code_rst find v(code) at=9u
meas tran cal_up   when v(cal)=0.9 rise=1
meas tran eq_first when v(eq)=0.9 rise=1
meas tran eq_last  when v(eq)=0.9 rise=6
meas tran lock_s   when v(cal_done)=0.9 rise=1
meas tran cal_dn   when v(cal)=0.9 fall=1
meas tran code_end find v(code) at=165u
meas tran sat_end  find v(cal_sat) at=165u
meas tran eq_max   max v(eq) from=135u to=165u
* a failed meas leaves its vector alone, so these start at values that fail
let act_up = -1
let act_dn = -1
let act_held = 9
let act_lock = -1
let act_off = -1
meas tran act_up   when v(act_eff)=0.9 rise=1
meas tran act_dn   when v(act_eff)=0.9 fall=1
meas tran act_held max v(act_eff) from=61u to=132u
meas tran act_lock when v(act_eff)=0.9 rise=2
meas tran act_off  when v(act_eff)=0.9 fall=2
let code = floor(code_end + 0.5)
let lock_us = lock_s*1e6
let act_lock_us = act_lock*1e6
echo "code = $&code"
echo "lock_us = $&lock_us"
echo "act_lock_us = $&act_lock_us"
* cal_req rises before e1 = 12.5 us: cal at e2 = 22.5 us, MSB trial at
* e4 = 42.5 us, then a trial every 15 us on alternate edges, bit 0 set on the
* falling edge at 117.5 us, lock at e13 = 132.5 us
let bad = 0
if abs(code_rst - 32) > 0.01
  echo "FAIL: code in reset $&code_rst, not 32"
  let bad = bad + 1
end
if code <> 37
  echo "FAIL: locked code $&code, not 37"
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
  echo "FAIL: cal_sat high at code 37"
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
if bad > 0
  echo "sar_cosim: FAIL ($&bad)"
  quit 1
end
echo "sar_cosim: PASS"
quit 0
.endc
.end
