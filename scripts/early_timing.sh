#!/usr/bin/env bash
# The flow's synthesis of pll_top alone, timed at the slow corner with ideal clocks and no wires: a quick
# look at the setup slack of the whole logic and of each stage of the loop pipeline (flow/stages.tcl).
# Results in build/early (or EARLY_WORK).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${EARLY_WORK:-$root/build/early}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/pll_top/base

rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! TMPDIR=/tmp FLOW_ROOT=$root make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_VARIANT=base synth > "$work/synth.log" 2>&1; then
  tail -n 40 "$work/synth.log"
  echo "early_timing.sh: synthesis failed ($work/synth.log)" >&2
  exit 1
fi
LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib NETLIST=$results/1_2_yosys.v SPEF= SDC=$root/flow/constraint.sdc \
  OUT=$work/slack_slow.txt sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_slow.log" 2>&1 \
  || { cat "$work/slack_slow.log"; echo "early_timing.sh: OpenSTA failed" >&2; exit 1; }
LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib NETLIST=$results/1_2_yosys.v SDC=$root/flow/constraint.sdc \
  OUT=$work/stages_slow.txt sta -no_init -no_splash -exit "$root/flow/stages.tcl" > "$work/stages_slow.log" 2>&1 \
  || { cat "$work/stages_slow.log"; echo "early_timing.sh: OpenSTA failed on the stages" >&2; exit 1; }
grep -h "Chip area\|Number of cells" "$work/reports/sky130hd/pll_top/base/synth_stat.txt" | tail -2 || true
cat "$work/slack_slow.txt"
echo "worst setup slack of each stage at ss_100C_1v60, from every register but the reset synchronisers:"
cat "$work/stages_slow.txt"
echo "early_timing.sh: done in $SECONDS s"
