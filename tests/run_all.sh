#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
record() { if [ "$1" -eq 0 ]; then passed=$((passed + 1)); echo "PASS $2"; else failed=$((failed + 1)); echo "FAIL $2"; fi; }

# MEASUREMENT CODE
python3 -m unittest discover -s tests/benches -v
record $? "unit tests of the bench scripts"

# LOGIC
bash tests/logic/selftest.sh
record $? "logic self-tests"

# SIGN-OFF
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
  verdict=$(tail -n 1 "build/signoff-$name.log")
  case $verdict in
    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) record 0 "signoff run $config: $verdict" ;;
    *) record 1 "signoff run $config: ${verdict:-no verdict}" ;;
  esac
done

# OPEN ITEMS
echo
echo "signoff/pending, the items not met or not built yet:"
grep -v '^\s*$' signoff/pending || { echo "signoff/pending is missing"; failed=$((failed + 1)); }

echo
echo "jacur: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
