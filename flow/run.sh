#!/usr/bin/env bash
# Logic blocks through the stock OpenROAD flow
#
# Usage: run.sh [tmc|fdac], tmc by default. Runs OpenROAD-flow-scripts on
# sky130hd to the finished layout under $SIGNOFF_DIR, then prints the router's
# violations and the worst setup and hold slack at the slow and fast corners
# of the routed design. For fdac it then runs the SystemVerilog bench on this
# run's gate-level netlist with the kit's cell models and prints its failed
# checks, and prints the power of the routed design at tt at the 12 MHz word
# with the switching of an Icarus run of that netlist (power.tcl).
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the output folder}"
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

design=${1:-tmc}
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

fail() {
  echo "${design}_flow: $*" >&2
  exit 1
}

# Design files and clocks
case $design in
  tmc)
    config=$flow_dir/config.mk
    sdc=$flow_dir/constraint.sdc
    clocks="REF_CLK OSC_CLK"
    ;;
  fdac)
    config=$flow_dir/fdac_config.mk
    sdc=$flow_dir/fdac_constraint.sdc
    clocks="CLKR DAC_CLOCK EN"
    ;;
  *)
    fail "no flow for design '$design'"
    ;;
esac

work=$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)/${design}_flow
rm -rf "$work"
mkdir -p "$work"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work")
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base

# Flow to the finished layout
# Tools run inside the work folder: extraction leaves files in the current one.
cd "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped; see $work/flow.log"
fi
for file in 6_final.odb 6_final.gds 6_final.v 1_2_yosys.v; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Router violations
# The final design's markers and the router's report must agree.
log=$work/violations.log
if ! VIOLATIONS_ODB=$results/6_final.odb \
     openroad -no_init -no_splash -exit "$flow_dir/violations.tcl" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  fail "the violation count stopped; see $log"
fi
line=$(grep -E "^violations = [0-9]+$" "$log" || true)
[[ -n $line ]] || fail "no violation count in $log"
violations=${line#violations = }
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "the router wrote no $drc_report"
reported=$(grep -c "^violation type" "$drc_report" || true)
[[ $reported == "$violations" ]] || fail "$violations markers in the design, $reported in $drc_report"

# Slack, one corner at a time
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
declare -A liberty=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A extraction=([slow]=max [fast]=min)
figures=()
for corner in slow fast; do
  log=$work/slack_$corner.log
  if ! SLACK_ODB=$results/6_final.odb SLACK_SDC=$sdc SLACK_CLOCKS=$clocks \
       SLACK_LIBERTY=$libraries/sky130_fd_sc_hd__${liberty[$corner]}.lib \
       SLACK_RCX_RULES=$rules.${extraction[$corner]}.calibre SLACK_CORNER=$corner \
       SLACK_SPEF=$work/6_final_$corner.spef \
       openroad -no_init -no_splash -exit "$flow_dir/slack.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the slack report at $corner stopped; see $log"
  fi
  for kind in setup hold; do
    line=$(grep -E "^${kind}_${corner}_ns = -?[0-9]+\.[0-9]+$" "$log" || true)
    [[ $(wc -l <<< "$line") -eq 1 && -n $line ]] || fail "no $kind slack at $corner in $log"
    figures+=("$line")
  done
done

# Gate-level bench and power at tt, fdac only
if [[ $design == fdac ]]; then
  project=$(dirname "$flow_dir")
  cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
  netlist=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 "$cell_models/primitives.v"
           "$cell_models/sky130_fd_sc_hd.v" "$results/6_final.v")
  command -v iverilog > /dev/null || fail "iverilog is not on PATH"
  command -v vvp > /dev/null || fail "vvp is not on PATH"

  # SystemVerilog bench on the routed netlist
  log=$work/fdac_tb_netlist.log
  iverilog "${netlist[@]}" "$project/tb/fdac_tb.sv" -o "$work/fdac_tb_netlist.vvp" \
    > "$work/fdac_tb_netlist.compile.log" 2>&1 || fail "the netlist bench does not compile; see $work/fdac_tb_netlist.compile.log"
  (cd "$work" && vvp -n fdac_tb_netlist.vvp) > "$log" 2>&1 || fail "the netlist bench stopped; see $log"
  line=$(grep -E "^fdac_tb failures = [0-9]+$" "$log" || true)
  [[ $(wc -l <<< "$line") -eq 1 && -n $line ]] || fail "no failure count in $log"
  cases=$(grep -cE "^case \S+: (pass|MISS)" "$log" || true)
  misses=$(grep -cE "^case \S+: MISS" "$log" || true)
  [[ $cases -gt 0 ]] || fail "no case of the netlist bench ran; see $log"
  failures=${line#fdac_tb failures = }
  [[ $misses -eq 0 || $failures -gt 0 ]] || fail "missed cases but no failures counted in $log"
  grep -E "^case \S+: MISS" "$log" >&2 || true
  figures+=("bench_netlist_failures = $failures")

  # Activity of the netlist at the 12 MHz word
  log=$work/fdac_power_tb.log
  iverilog "${netlist[@]}" "$project/tb/fdac_power_tb.sv" -o "$work/fdac_power_tb.vvp" \
    > "$work/fdac_power_tb.compile.log" 2>&1 || fail "the activity run does not compile; see $work/fdac_power_tb.compile.log"
  rm -f "$work/fdac_power.vcd"
  (cd "$work" && vvp -n fdac_power_tb.vvp) > "$log" 2>&1 || fail "the activity run stopped; see $log"
  grep -qE "^activity_ns = [0-9]+\.[0-9]+$" "$log" || fail "no activity window in $log"
  [[ -s $work/fdac_power.vcd ]] || fail "the activity run wrote no fdac_power.vcd"

  # Power of the routed design with that activity
  log=$work/power.log
  if ! POWER_ODB=$results/6_final.odb POWER_SDC=$sdc \
       POWER_LIBERTY=$libraries/sky130_fd_sc_hd__tt_025C_1v80.lib \
       POWER_RCX_RULES=$rules.nom.calibre POWER_SPEF=$work/6_final_typical.spef \
       POWER_VCD=$work/fdac_power.vcd POWER_SCOPE=fdac_power_tb/modulator \
       openroad -no_init -no_splash -exit "$flow_dir/power.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the power report stopped; see $log"
  fi
  line=$(grep -E "^fdac_power_mw = [0-9]+\.[0-9]+$" "$log" || true)
  [[ $(wc -l <<< "$line") -eq 1 && -n $line ]] || fail "no power figure in $log"
  figures+=("$line")
  # The waveform is large and judged already
  rm -f "$work/fdac_power.vcd"
fi

echo "violations = $violations"
printf '%s\n' "${figures[@]}"
