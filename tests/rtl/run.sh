#!/bin/sh
# Controller logic checks: Icarus reset test, directed test and a latch-free synthesis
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

exit $status
