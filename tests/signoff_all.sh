#!/usr/bin/env bash
set -uo pipefail
status=0
if [ $# -eq 0 ]; then
  echo "FAIL: no configuration in signoff/"
  exit 1
fi
echo "== signoff/pending (what is not met or not built yet)"
cat signoff/pending || { echo "FAIL: signoff/pending is missing"; status=1; }
for config in "$@"; do
  echo "== signoff run $config"
  log=$(mktemp)
  signoff run "$config" 2>&1 | tee "$log"
  verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -n 1)
  rm -f "$log"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "== $config: $verdict" ;;
    "") echo "FAIL: $config: signoff printed no verdict"; status=1 ;;
    *) echo "FAIL: $config: $verdict"; status=1 ;;
  esac
done
exit $status
