#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=${SAR_RTL:-$root/rtl/jacur_sar.sv}
out=${LOGIC_OUT:-$root/build/logic/reset}
rm -rf "$out"
mkdir -p "$out"
[ -f "$rtl" ] || { echo "run_reset: no RTL file $rtl"; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -s reset_test -o "$out/reset.vvp" "$rtl" "$here/reset_test.sv" \
  >"$out/build.log" 2>&1 || { cat "$out/build.log"; echo "run_reset: iverilog failed"; exit 1; }
vvp -n "$out/reset.vvp" >"$out/run.log" 2>&1
rc=$?
grep -E '^unknown:' "$out/run.log"
if [ $rc -ne 0 ]; then
  tail -20 "$out/run.log"
  echo "run_reset: the simulation exited $rc"
  exit 1
fi
python3 "$here/logparse.py" reset "$out/run.log"
