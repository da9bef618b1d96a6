#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
sim=icarus
rtl=${SAR_RTL:-$root/rtl/jacur_sar.sv}
params=${MODEL_PARAMS:-$root/tests/cases/model_params_tt.txt}
model=$root/model/jacur_model.sv
strict=
while [ $# -gt 0 ]; do
  case $1 in
    --sim) sim=$2; shift 2 ;;
    --rtl) rtl=$2; shift 2 ;;
    --params) params=$2; shift 2 ;;
    --strict) strict=--strict; shift ;;
    *) echo "run_bench: unknown argument $1"; exit 2 ;;
  esac
done
out=${LOGIC_OUT:-$root/build/logic/bench_$sim}
rm -rf "$out"
mkdir -p "$out"
tb=$here/jacur_sar_tb.sv
[ -f "$rtl" ] || { echo "run_bench: no RTL file $rtl"; exit 1; }
case $sim in
  icarus)
    iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array -s jacur_sar_tb \
      -o "$out/tb.vvp" "$rtl" "$model" "$tb" \
      >"$out/build.log" 2>&1 || { cat "$out/build.log"; echo "run_bench: iverilog failed"; exit 1; }
    vvp -n "$out/tb.vvp" +params="$params" >"$out/run.log" 2>&1
    rc=$?
    ;;
  verilator)
    verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -j 4 --top-module jacur_sar_tb \
      --Mdir "$out/obj" -o tb "$rtl" "$model" "$tb" >"$out/build.log" 2>&1 \
      || { tail -30 "$out/build.log"; echo "run_bench: verilator failed"; exit 1; }
    "$out/obj/tb" +verilator+quiet +params="$params" >"$out/run.log" 2>&1
    rc=$?
    ;;
  *) echo "run_bench: --sim is icarus or verilator"; exit 2 ;;
esac
grep -E '^FAIL' "$out/run.log" | head -20
if [ $rc -ne 0 ]; then
  tail -20 "$out/run.log"
  echo "run_bench: the simulation exited $rc (log: $out/run.log)"
  exit 1
fi
python3 "$here/logparse.py" bench "$out/run.log" $strict
