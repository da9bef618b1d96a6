#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$root/build/logic/selftest
rm -rf "$work"
mkdir -p "$work"
rtl=$root/rtl/jacur_sar.sv
pass=0
fail=0
ok() { echo "ok:   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL: $1"; fail=$((fail + 1)); }

# mutant NAME 'old text' 'new text': a copy of the RTL with one exact change.
mutant() {
  python3 - "$rtl" "$work/$1.sv" "$2" "$3" <<'EOF' || { bad "mutant $1: text not found"; return 1; }
import sys
src, dst, old, new = sys.argv[1:]
text = open(src).read()
if text.count(old) != 1:
    sys.exit(1)
open(dst, "w").write(text.replace(old, new))
EOF
}

# 1. readers
if python3 -m unittest -q "$here/test_logparse.py" >"$work/unittest.log" 2>&1; then
  ok "logparse readers: $(grep -E '^Ran ' "$work/unittest.log")"
else
  cat "$work/unittest.log"
  bad "logparse readers"
fi

# 2. the bench catches planted faults
bench_mutant() {  # NAME OLD NEW
  local name=$1 out
  mutant "$name" "$2" "$3" || return
  out=$(SAR_RTL="$work/$name.sv" LOGIC_OUT="$work/bench_$name" bash "$here/run_bench.sh" 2>&1)
  local n
  n=$(printf '%s\n' "$out" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
  if [ -n "$n" ] && [ "$n" -gt 0 ]; then ok "bench catches $name (failures = $n)"
  else bad "bench misses $name: $(printf '%s' "$out" | tail -2 | tr '\n' ' ')"; fi
}
bench_mutant cmp_polarity 'trim & ~(bit_sel & {6{cmp}})' 'trim & ~(bit_sel & {6{~cmp}})'
bench_mutant eq_rising_only 'assign eq       = eq_r ^ eq_f;' 'assign eq       = eq_r;'
bench_mutant no_falling_edge 'state_f   <= state_nx ^ state_r;' 'state_f   <= state_f;'
bench_mutant half_window '        state_nx = WINDOW1;' '        state_nx = WINDOW2;'
bench_mutant one_settle_clock 'state_rise   = SETTLE1;' 'state_rise   = SETTLE2;'
bench_mutant sync_not_cleared 'assign req_clr_n = rst_n & cal_req;' 'assign req_clr_n = rst_n;'
bench_mutant level_start 'assign start = req_s1 & ~req_s2;' 'assign start = req_s1 & ~cal;'
bench_mutant sat_63 "(decided == 6'b111111)" "(decided == 6'b111110)"
bench_mutant reset_code "      trim_r    <= MID_CODE;" "      trim_r    <= 6'b000000;"
bench_mutant done_late "          done_nx    = 1'b1;" "          done_nx    = cal_done;"
bench_mutant act_ungated 'assign act_eff = act & ~cal;' 'assign act_eff = act;'
bench_mutant act_gated_by_eq 'assign act_eff = act & ~cal;' 'assign act_eff = act & ~eq;'

# 3. the reset test catches a register left out of reset
if mutant no_sat_reset "      sat_r     <= 1'b0;
    end else begin
      state_r" "    end else begin
      state_r"; then
  out=$(SAR_RTL="$work/no_sat_reset.sv" LOGIC_OUT="$work/reset_no_sat" bash "$here/run_reset.sh" 2>&1)
  n=$(printf '%s\n' "$out" | sed -n 's/^unknown_bits = \([0-9][0-9]*\)$/\1/p')
  if [ -n "$n" ] && [ "$n" -gt 0 ]; then ok "reset test catches cal_sat out of reset (unknown_bits = $n)"
  else bad "reset test misses cal_sat out of reset: $out"; fi
fi
out=$(LOGIC_OUT="$work/reset_good" bash "$here/run_reset.sh" 2>&1)
if printf '%s\n' "$out" | grep -qx 'unknown_bits = 0'; then ok "reset test on the RTL: unknown_bits = 0"
else bad "reset test on the RTL: $out"; fi

# 4. build failures and crashes exit non-zero
printf 'module jacur_sar(input logic clk; endmodule\n' >"$work/broken.sv"
if SAR_RTL="$work/broken.sv" LOGIC_OUT="$work/bench_broken" bash "$here/run_bench.sh" >/dev/null 2>&1
then bad "run_bench.sh passes an RTL that does not build"; else ok "run_bench.sh fails an RTL that does not build"; fi
if SAR_RTL="$work/broken.sv" LOGIC_OUT="$work/reset_broken" bash "$here/run_reset.sh" >/dev/null 2>&1
then bad "run_reset.sh passes an RTL that does not build"; else ok "run_reset.sh fails an RTL that does not build"; fi
if MODEL_PARAMS="$work/no_such_params.txt" LOGIC_OUT="$work/bench_no_params" bash "$here/run_bench.sh" >/dev/null 2>&1
then bad "run_bench.sh passes without a model parameter file"; else ok "run_bench.sh fails without a model parameter file"; fi
sed 's/^g_leg3 .*/g_leg3 0.136 0.5/' "$root/tests/cases/model_params_tt.txt" >"$work/garbled_params.txt"
if MODEL_PARAMS="$work/garbled_params.txt" LOGIC_OUT="$work/bench_garbled_params" bash "$here/run_bench.sh" >/dev/null 2>&1
then bad "run_bench.sh passes a garbled model parameter file"; else ok "run_bench.sh fails a garbled model parameter file"; fi
if mutant crash "  assign eq       = eq_r ^ eq_f;" "  assign eq       = eq_r ^ eq_f;
  initial \$fatal(1, \"planted crash\");"; then
  if SAR_RTL="$work/crash.sv" LOGIC_OUT="$work/bench_crash" bash "$here/run_bench.sh" >"$work/crash_bench.out" 2>&1
  then bad "run_bench.sh passes a crashing simulation"; else ok "run_bench.sh fails a crashing simulation"; fi
  if SAR_RTL="$work/crash.sv" LOGIC_OUT="$work/reset_crash" bash "$here/run_reset.sh" >"$work/crash_reset.out" 2>&1
  then bad "run_reset.sh passes a crashing simulation"; else ok "run_reset.sh fails a crashing simulation"; fi
fi

# 5. the d_cosim deck reads the code it locks, and its own check fails on another one
if [ -s "$root/build/cosim/jacur_sar.so" ]; then
  sed 's/THRESH=37/THRESH=20/' "$here/sar_cosim.sp" >"$work/sar_cosim_20.sp"
  (cd "$root" && ngspice -b "$work/sar_cosim_20.sp" >"$work/sar_cosim_20.log" 2>&1)
  rc=$?
  if [ $rc -ne 0 ] && grep -qx 'code = 20' "$work/sar_cosim_20.log" && grep -q '^FAIL: locked code 20' "$work/sar_cosim_20.log"
  then ok "d_cosim deck locks 20 at threshold 20 and fails its check on 37"
  else bad "d_cosim deck at threshold 20 (rc $rc): $(grep -E '^(code|FAIL)' "$work/sar_cosim_20.log" | tr '\n' ' ')"; fi
else
  bad "d_cosim deck test cannot run: no build/cosim/jacur_sar.so (make build/cosim/jacur_sar.so)"
fi

echo "selftest: $pass passed, $fail failed"
[ "$fail" -eq 0 ]
