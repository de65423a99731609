#!/usr/bin/env bash
# Logic testbench runner
set -euo pipefail
cd "$(dirname "$0")/.."

case ${1:-} in
  bench) top=gain_ctrl_tb; figure=failures ;;
  reset) top=gain_ctrl_reset_tb; figure=unknown_outputs ;;
  *) echo "usage: tb/run.sh bench|reset" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
rm -f "$out/$top.vvp" "$out/$top.log"

# compile
echo "run.sh: compiling $top"
iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" rtl/gain_ctrl.sv "tb/$top.sv"

# simulate
echo "run.sh: running $top"
vvp -n "$out/$top.vvp" 2>&1 | tee "$out/$top.log"

# require exactly one figure line
lines=$(grep -c -E "^$figure = [0-9]+$" "$out/$top.log" || true)
if [ "$lines" -ne 1 ]; then
  echo "run.sh: $top printed $lines lines of $figure, expected one" >&2
  exit 1
fi
