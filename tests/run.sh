#!/usr/bin/env bash
# The project's own tests (what signoff does not check): the benches' measurements on signals
# with known answers, and the leaf wiring of the decks that instantiate the leaves themselves.
# A case listed in tests/misses is a known miss: it is run and printed, and does not fail the run.
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
fail() { echo "FAIL: $*"; status=1; }

echo "== measurements on known signals (tests/test_meas.py)"
python3 tests/test_meas.py || fail "a measurement gave a wrong answer"

echo "== model bench measurements on known signals (tests/test_model_fit.py)"
python3 tests/test_model_fit.py || fail "a model bench measurement gave a wrong answer"

echo "== real-number model against known answers and bad parameter files (tests/test_model.py)"
python3 tests/test_model.py || fail "the model gave a wrong answer or ran on a bad parameter file"

echo "== leaf wiring against bhima_buffer (tests/leaf_wiring.py)"
bind="vdd=vdd vss=0 vin=vin vout=vout fast=fast"
python3 tests/leaf_wiring.py cells/bhima_buffer.spice benches/loop.sp --split vout=xcore,xdiv $bind \
  || fail "benches/loop.sp is not wired as bhima_buffer"
python3 tests/leaf_wiring.py cells/bhima_buffer.spice benches/model_loop.sp --split vout=xcore,xdiv $bind \
  || fail "benches/model_loop.sp is not wired as bhima_buffer"
python3 tests/leaf_wiring.py cells/bhima_buffer.spice benches/startup.sp $bind \
  || fail "benches/startup.sp is not wired as bhima_buffer"
python3 tests/leaf_wiring.py cells/bhima_buffer.spice benches/gain.sp $bind \
  || fail "benches/gain.sp is not wired as bhima_buffer"
# cases that must be refused: a wrong wiring each, and a missing file
for case in tests/cases/loop_*.sp nonexistent.sp; do
  if python3 tests/leaf_wiring.py cells/bhima_buffer.spice "$case" --split vout=xcore,xdiv $bind > /dev/null; then
    fail "leaf_wiring.py accepted $case"
  else
    echo "ok   refused $case"
  fi
done

echo "== known misses (tests/misses)"
grep -Ev '^\s*(#|$)' tests/misses || echo "none"
[ $status -eq 0 ] && echo "all own tests pass" || echo "own tests FAILED"
exit $status
