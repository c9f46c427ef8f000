#!/usr/bin/env bash
# Sequencer RTL bench: random requests against the reference model, then the reset test
set -euo pipefail

work=${SIGNOFF_DIR:-build/rtl/bench}
mkdir -p "$work"

run() {
  local top=$1; shift
  iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@"
  vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || { cat "$work/$top.log"; echo "rtl: $top failed" >&2; exit 1; }
}

run pa_seq_tb rtl/pa_seq.sv tests/rtl/pa_seq_ref.sv tests/rtl/pa_seq_flops.sv tests/rtl/pa_seq_tb.sv
run pa_seq_reset_tb rtl/pa_seq.sv tests/rtl/pa_seq_reset_tb.sv

# Mismatches and coverage first, then the figures
grep -h -E '^(FAIL|[0-9]+ requests|requests ended|[0-9]+ upsets)' "$work/pa_seq_tb.log" || true
for figure in failures:pa_seq_tb reset_unknowns:pa_seq_reset_tb; do
  name=${figure%%:*}
  line=$(grep -E "^$name = [0-9]+$" "$work/${figure#*:}.log") || { echo "rtl: no $name line in ${figure#*:}.log" >&2; exit 1; }
  echo "$line"
done
