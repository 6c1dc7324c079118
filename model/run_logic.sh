#!/bin/sh
# Loop harness. With no arguments it runs the logic bench at tt, which measures the model's
# parameters first, because no parameters are kept in the tree. Arguments go to run_logic.py.
cd "$(dirname "$0")/.." || exit 1
if [ $# -eq 0 ]; then
  signoff sim signoff/bhitti_line.toml logic --corner tt_027C_1v80 --out build/model/logic || exit 1
  cat build/model/logic/spec/logic/tt_027C_1v80/model_run.log
  exit 0
fi
exec python3 model/run_logic.py "$@"
