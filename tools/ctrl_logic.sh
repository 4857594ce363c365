#!/usr/bin/env bash
# tools/ctrl_logic.sh bench|reset, from the project's root; work files go to $SIGNOFF_DIR
set -euo pipefail

work=${SIGNOFF_DIR:-build/ctrl_logic}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# a figure that is missing or not a count fails the run
require() {
    grep -Eq "^$1 = [0-9]+\$" "$2" || { echo "ctrl_logic: no '$1 = N' line in $2" >&2; exit 1; }
}

case "${1:-}" in
bench)
    iverilog -g2012 -o "$work/ctrl_bench.vvp" rtl/ctrl.sv model/ladder_model.sv benches/ctrl_bench.sv \
        2> "$work/ctrl_bench.compile.log" || { cat "$work/ctrl_bench.compile.log" >&2; exit 1; }
    vvp -n "$work/ctrl_bench.vvp" | tee "$work/ctrl_bench.log"
    require failures "$work/ctrl_bench.log"
    require checks "$work/ctrl_bench.log"
    ;;
reset)
    # rtl first, then the gate netlist over the kit's functional cell models
    iverilog -g2012 -o "$work/ctrl_reset_rtl.vvp" rtl/ctrl.sv benches/ctrl_reset.sv
    vvp -n "$work/ctrl_reset_rtl.vvp" +netlist=rtl | tee "$work/ctrl_reset_rtl.log"
    require unknown_outputs "$work/ctrl_reset_rtl.log"

    TMPDIR=/tmp yosys -q -l "$work/ctrl_synth.log" -p "tcl tools/ctrl_synth.tcl $work" > /dev/null
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/ctrl_reset_gates.vvp" \
        "$work/ctrl_gates.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" benches/ctrl_reset.sv \
        2> "$work/ctrl_reset_gates.compile.log" || { cat "$work/ctrl_reset_gates.compile.log" >&2; exit 1; }
    vvp -n "$work/ctrl_reset_gates.vvp" +netlist=gates | tee "$work/ctrl_reset_gates.log"
    require unknown_outputs "$work/ctrl_reset_gates.log"
    ;;
*)
    echo "usage: tools/ctrl_logic.sh bench|reset" >&2
    exit 2
    ;;
esac
