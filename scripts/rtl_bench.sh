#!/usr/bin/env bash
# Sequencer logic bench on the RTL and on its standard-cell netlist
# Usage: scripts/rtl_bench.sh [CELLS.v], the netlist's Yosys JSON beside it
set -euo pipefail

work=${SIGNOFF_DIR:-build/rtl/bench}
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$work"

fail() { echo "rtl: $*" >&2; exit 1; }

# Without a netlist we synthesise our own with the recipe of mk/rtl.mk, so the gates
# always come from this RTL and nothing is shared with other runs.
cells=${1:-}
if [[ -z $cells ]]; then
  make -s --no-print-directory -f mk/rtl.mk RTL_BUILD="$work/cells" "$work/cells/pa_seq_cells.json" \
    > "$work/synth.log" 2>&1 || { cat "$work/synth.log"; fail "synthesis failed"; }
  cells=$work/cells/pa_seq_cells.v
fi
[[ -f $cells && -f ${cells%.v}.json ]] || fail "no netlist $cells with its JSON"
[[ $cells -nt rtl/pa_seq.sv ]] || fail "$cells is older than rtl/pa_seq.sv"
[[ -f $models/sg13g2_stdcell.v && -f $models/sg13g2_udp.v ]] || fail "no cell models in $models"
python3 scripts/seq_flops.py "${cells%.v}.json" -o "$work/pa_seq_cells_flops.sv"

run() {
  local top=$1 level=$2; shift 2
  iverilog -g2012 -Wall -s "$top" -o "$work/${top}_$level.vvp" "$@" > "$work/${top}_$level.build.log" 2>&1 \
    || { cat "$work/${top}_$level.build.log"; fail "$top does not build at $level"; }
  vvp -n "$work/${top}_$level.vvp" > "$work/${top}_$level.log" 2>&1 \
    || { cat "$work/${top}_$level.log"; fail "$top failed at $level"; }
}

run pa_seq_tb rtl rtl/pa_seq.sv tests/rtl/pa_seq_ref.sv tests/rtl/pa_seq_flops.sv tests/rtl/pa_seq_tb.sv
run pa_seq_reset_tb rtl rtl/pa_seq.sv tests/rtl/pa_seq_reset_tb.sv

gates=(-DGATE_LEVEL "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$cells")
run pa_seq_tb cells "${gates[@]}" tests/rtl/pa_seq_ref.sv "$work/pa_seq_cells_flops.sv" tests/rtl/pa_seq_tb.sv
run pa_seq_reset_tb cells "${gates[@]}" tests/rtl/pa_seq_reset_tb.sv

figure() {
  local line
  line=$(grep -E "^$1 = [0-9]+$" "$work/$2.log") || fail "no $1 line in $2.log"
  echo "${line##* }"
}

# Mismatches and coverage first, then the figures summed over both levels
failures=0
unknowns=0
for level in rtl cells; do
  grep -h -E '^(FAIL|[0-9]+ requests|requests ended|lp held|[0-9]+ upsets|reset )' \
    "$work/pa_seq_tb_$level.log" "$work/pa_seq_reset_tb_$level.log" | sed "s/^/$level: /" || true
  tb=$(figure failures "pa_seq_tb_$level")
  reset=$(figure failures "pa_seq_reset_tb_$level")
  unknown=$(figure reset_unknowns "pa_seq_reset_tb_$level")
  echo "$level: $tb failed checks in the testbench, $reset in the reset test, $unknown unknown outputs after reset"
  failures=$((failures + tb + reset))
  unknowns=$((unknowns + unknown))
done
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
