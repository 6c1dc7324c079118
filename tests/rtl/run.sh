#!/bin/sh
# Controller logic checks: Icarus tests, the reset test on the synthesised netlist, synthesis structure
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# Gate netlist of the RTL in $1, written to $2. Icarus takes an unknown enable in an if as false,
# so dffunmap turns every enable into a mux, where an unknown reaches the outputs.
netlist() {
  yosys -q -l "$2.log" -p "read_slang $1/*.sv --top bhitti_ctrl; synth -flatten -top bhitti_ctrl; dffunmap; write_verilog -noattr $2" >/dev/null
}

# Reset test on the netlist in $1, with figure prefix $2
reset_test() {
  iverilog -g2012 -o "$work/reset.vvp" -s tb_reset "$1" "$root/tests/rtl/tb_reset.sv" &&
    vvp -n "$work/reset.vvp" "+prefix=$2"
}

# RTL tests
for bench in tb_reset tb_loop; do
  if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "$root"/rtl/*.sv "$root/tests/rtl/$bench.sv"; then
    echo "$bench: compile failed"
    status=1
    continue
  fi
  if ! vvp -n "$work/$bench.vvp" +prefix=rtl_; then
    echo "$bench: failed"
    status=1
  fi
done

# Carry cases: counts measured on each side, none in range, an override start
carry_cases='upper lower no_neighbour override_start'

if ! iverilog -g2012 -o "$work/carry.vvp" -s tb_carry "$root"/rtl/*.sv "$root/tests/rtl/tb_carry.sv"; then
  echo "tb_carry: compile failed"
  status=1
else
  for name in $carry_cases; do
    if vvp -n "$work/carry.vvp" "+case=$name"; then
      echo "carry $name: passed"
    else
      echo "carry $name: failed"
      status=1
    fi
  done
fi

# Lost-reference cases on the RTL in $1, with cfg_clk at 10 MHz unless a case says otherwise. At a
# gap of 12 the second stop begins before the host has the answer to the first.
lost_ref_cases='stop_8us
double_stop +gap=12
double_stop +gap=25
double_stop +gap=37
double_stop +gap=50
domain_reset
fast_host +cfg_mhz=100 +period_ps=1500'

lost_ref() {
  iverilog -g2012 -o "$work/lost_ref.vvp" -s tb_lost_ref "$1"/*.sv "$root/tests/rtl/tb_lost_ref.sv" || return 1
  echo "$lost_ref_cases" | {
    failed=0
    while read -r name args; do
      # shellcheck disable=SC2086
      # The first plusarg of a name wins, so the case's own come before the default
      if vvp -n "$work/lost_ref.vvp" "+case=$name" $args +cfg_mhz=10; then
        echo "lost reference $name${args:+ $args}: passed"
      else
        echo "lost reference $name${args:+ $args}: failed"
        failed=1
      fi
    done
    exit $failed
  }
}

if ! lost_ref "$root/rtl"; then
  echo "tb_lost_ref: failed"
  status=1
fi

# The 8 us stop at 10 MHz must fail with the heartbeat timeout at 127 cycles
mkdir -p "$work/silent_limit"
cp -r "$root/rtl" "$work/silent_limit/rtl"
if ! patch -s -p1 -d "$work/silent_limit" < "$root/tests/cases/logic/silent_limit_127.patch"; then
  echo "lost reference case timeout at 127: patch does not apply"
  status=1
else
  lost_ref_cases='stop_8us'
  if lost_ref "$work/silent_limit/rtl" >"$work/silent_limit.log" 2>&1; then
    echo "lost reference case timeout at 127: not caught"
    status=1
  elif grep -q "^FAIL stop_8us .*lock port high with the reference stopped" "$work/silent_limit.log"; then
    echo "lost reference case timeout at 127: caught"
  else
    tail -n 5 "$work/silent_limit.log"
    echo "lost reference case timeout at 127: did not run to its end"
    status=1
  fi
fi

# Reset test on the synthesised netlist
if ! netlist "$root/rtl" "$work/netlist.v"; then
  tail -n 20 "$work/netlist.v.log"
  echo "reset test: synthesis failed"
  status=1
elif ! reset_test "$work/netlist.v" ""; then
  echo "reset test: failed"
  status=1
fi

# The reset test must fail on a control flop without reset
mkdir -p "$work/host_ack"
cp -r "$root/rtl" "$work/host_ack/rtl"
if ! patch -s -p1 -d "$work/host_ack" < "$root/tests/cases/logic/host_ack_no_reset.patch"; then
  echo "reset test case host_ack reset deleted: patch does not apply"
  status=1
elif ! netlist "$work/host_ack/rtl" "$work/host_ack.v"; then
  echo "reset test case host_ack reset deleted: synthesis failed"
  status=1
elif reset_test "$work/host_ack.v" "host_ack_deleted_" >"$work/host_ack.log" 2>&1; then
  echo "reset test case host_ack reset deleted: not caught"
  status=1
elif grep -q "^host_ack_deleted_unknown_outputs = [1-9]" "$work/host_ack.log"; then
  grep "^host_ack_deleted_" "$work/host_ack.log"
  echo "reset test case host_ack reset deleted: caught"
else
  tail -n 5 "$work/host_ack.log"
  echo "reset test case host_ack reset deleted: did not run to its end"
  status=1
fi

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
