#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
design=pga_agc_logic
platform=ihp-sg13g2
cores=$(nproc)
if (( cores > 2 )); then cores=2; fi

fail() {
  echo "flow failed: $*"
  exit 1
}

# TOOLS AND KIT
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" > /dev/null || fail "missing tool $tool"
done
[ -d "${FLOW_HOME:-}/platforms/$platform" ] || fail "no ORFS platform $platform under FLOW_HOME"
kit_lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
  [slow]=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  [ -f "${liberty[$corner]}" ] || fail "missing Liberty ${liberty[$corner]}"
done

# STOCK FLOW
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*
export AGC_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  fail "ORFS stopped, see $work/flow.log"
fi
results=$work/results/$platform/$design/base

# SIGN-OFF TIMING
# One OpenSTA session per corner, on the kit's Liberty, the routed netlist and its SPEF.
for corner in slow fast; do
  cat > "$work/sta_$corner.tcl" <<TCL
set sta_recovery_removal_checks_enabled 1
read_liberty ${liberty[$corner]}
read_verilog $results/6_final.v
link_design $design
read_spef $results/6_final.spef
read_sdc $root/flow/$design.sdc
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
report_checks -path_delay min_max -digits 4
exit
TCL
  sta -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA stopped at $corner, see $work/sta_$corner.log"
done

# FIGURES
cd "$root"
python3 -m agc.flow_report "$work" || fail "figures could not be read"
