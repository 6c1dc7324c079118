#!/bin/sh
# Controller logic checks: Icarus tests and synthesis structure
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

for bench in tb_reset tb_loop; do
  if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "$root"/rtl/*.sv "$root/tests/rtl/$bench.sv"; then
    echo "$bench: compile failed"
    status=1
    continue
  fi
  if ! vvp -n "$work/$bench.vvp"; then
    echo "$bench: failed"
    status=1
  fi
done

if yosys -q -l "$work/synth.log" -p "read_slang $root/rtl/*.sv --top bhitti_ctrl; synth -top bhitti_ctrl; select -assert-none t:\$*latch* t:\$_DLATCH* t:\$_SR_*" >/dev/null; then
  echo "synthesis: no latches"
else
  tail -n 20 "$work/synth.log"
  echo "synthesis: failed or latches inferred"
  status=1
fi

# The detector decision may only drive the late-select muxes, which synthesis keeps whole
if yosys -q -l "$work/pick.log" -p "read_slang --keep-hierarchy $root/rtl/*.sv --top bhitti_ctrl; synth -flatten -top bhitti_ctrl; cd bhitti_ctrl; select -assert-min 2 w:early %co1 c:* %i; select -assert-none w:early %co1 c:* %i t:bhitti_pick* %d" >/dev/null; then
  echo "synthesis: early drives only the late-select muxes"
else
  tail -n 20 "$work/pick.log"
  echo "synthesis: early reaches logic outside the late-select muxes"
  status=1
fi

exit $status
