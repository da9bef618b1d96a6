#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
so=build/cosim/jacur_sar.so
[ -s "$so" ] || { echo "run_cosim: $so missing (make $so)"; exit 1; }
mkdir -p build/logic
log=build/logic/sar_cosim.log
ngspice -b tests/logic/sar_cosim.sp >"$log" 2>&1
rc=$?
grep -E '^(code|lock_us|act_lock_us) = |^sar_cosim: |^FAIL' "$log"
[ $rc -eq 0 ] || { echo "run_cosim: ngspice exited $rc (log: $log)"; exit 1; }
grep -qx 'code = 37' "$log" || { echo "run_cosim: no line 'code = 37'"; exit 1; }
grep -qE '^lock_us = [0-9.]+$' "$log" || { echo "run_cosim: no lock_us line"; exit 1; }
grep -qx 'sar_cosim: PASS' "$log" || { echo "run_cosim: no PASS line"; exit 1; }
exit 0
