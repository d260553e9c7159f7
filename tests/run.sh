#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
fail() { echo "FAIL: $*"; status=1; }

echo "== measurements on known signals (tests/test_meas.py)"
python3 tests/test_meas.py || fail "a measurement gave a wrong answer"

echo "== noise shares on known totals (tests/test_noise_share.py)"
python3 tests/test_noise_share.py || fail "the noise shares gave a wrong answer"

echo "== model bench measurements on known signals (tests/test_model_fit.py)"
python3 tests/test_model_fit.py || fail "a model bench measurement gave a wrong answer"

echo "== real-number model against known answers and bad parameter files (tests/test_model.py)"
python3 tests/test_model.py || fail "the model gave a wrong answer or ran on a bad parameter file"

echo "== leaf wiring against bhima_buffer (tests/leaf_wiring.py)"
bind="vdd=vdd vss=0 vin=vin vout=vout fast=fast gain4=gain4 chop=chop"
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

echo "== controller flow figures on known reports (tests/test_flow_figures.py)"
python3 tests/test_flow_figures.py || fail "flow/figures.py gave a wrong figure or one from a bad report"

# a copy of the controller whose ready has no reset: the reset test must count it
echo "== reset test on a controller with ready left out of its reset"
case_dir=$(mktemp -d)
sed "/if (!rst_sync_n) begin/,/end else begin/{/ready *<= 1'b0;/d}" rtl/bhima_ctrl.sv > "$case_dir/bhima_ctrl.sv"
if cmp -s rtl/bhima_ctrl.sv "$case_dir/bhima_ctrl.sv"; then
  fail "the case without the reset of ready could not be made from rtl/bhima_ctrl.sv"
elif iverilog -g2012 -o "$case_dir/reset.vvp" "$case_dir/bhima_ctrl.sv" benches/ctrl/ctrl_reset.sv \
    && vvp -n "$case_dir/reset.vvp" | grep -Eq '^unknown_outputs = [1-9]'; then
  echo "ok   unknown outputs counted"
else
  fail "the reset test did not count the unknown ready"
fi
rm -rf "$case_dir"

# A case listed in tests/misses is run and printed, and does not fail the run.
echo "== known misses (tests/misses)"
grep -Ev '^\s*(#|$)' tests/misses || echo "none"
[ $status -eq 0 ] && echo "all own tests pass" || echo "own tests FAILED"
exit $status
