#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
cells=build/spice/jacur_sar_cells.spice
[ -s "$cells" ] || { echo "run_cells: $cells missing (make $cells)"; exit 1; }

# the kit is read in ngspice's HSPICE mode, as signoff reads it
run=build/logic/sar_cells
mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$run/.spiceinit"
log=$run/sar_cells.log
SPICE_USERINIT_DIR=$run ngspice -b tests/logic/sar_cells.sp >"$log" 2>&1
rc=$?
grep -E '^(thresh|code|lock_us|act_lock_us) = |^Total analysis time|^sar_cells: |^FAIL' "$log"
[ $rc -eq 0 ] || { echo "run_cells: ngspice exited $rc (log: $log)"; exit 1; }
for pair in 37 12; do
  grep -A1 -x "thresh = $pair" "$log" | grep -qx "code = $pair" || { echo "run_cells: no line 'code = $pair'"; exit 1; }
done
[ "$(grep -cE '^lock_us = 132\.5[0-9]*$' "$log")" -eq 2 ] || { echo "run_cells: lock_us is not 132.5 on both runs"; exit 1; }
[ "$(grep -cE '^act_lock_us = 132\.5[0-9]*$' "$log")" -eq 2 ] || { echo "run_cells: act_lock_us is not 132.5 on both runs"; exit 1; }
grep -qx 'sar_cells: PASS' "$log" || { echo "run_cells: no PASS line"; exit 1; }
exit 0
