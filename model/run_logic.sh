#!/bin/sh
# Loop harness: Verilator build and every scenario
exec python3 "$(dirname "$0")/run_logic.py" "$@"
