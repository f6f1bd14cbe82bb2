#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# WORK FOLDER
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs on a long TMPDIR when TERM is unset.
export TMPDIR=/tmp

for tool in make yosys openroad iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" || { echo "FLOW_HOME is not set" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "PDK_ROOT is not set" >&2; exit 1; }

top=orcham_logic
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export ORCHAM_ROOT=$root

# CORNERS
# The kit has no Liberty at the specification's 1.62 V, 0 C or 1.98 V, so the timing
# corners lie just beyond it (-40 C). Cold is the slow side too, because of temperature
# inversion at low supply.
export ORCHAM_SLOW_LIB=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
export ORCHAM_FAST_LIB=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
typical_lib=$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib
export ORCHAM_RTL_FILES="$(ls "$root"/rtl/*.sv | tr '\n' ' ')"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# RTL TO GDS
# make runs inside the work folder, because OpenRCX leaves a file in the current folder
results=$work/results/sky130hd/$top/base
reports=$work/reports/sky130hd/$top/base
start=$(date +%s)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
(
  cd "$work"
  "${orfs[@]}" finish
) > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow failed, log in $work/flow.log" >&2; exit 1; }
test -s "$results/6_final.gds" || { echo "no routed GDS in $results" >&2; exit 1; }

# GDS DRC
# The platform's deck asks for four threads, so a copy in the work folder runs on one.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc" || { echo "no thread count in the DRC deck" >&2; exit 1; }
(cd "$work" && "${orfs[@]}" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" drc) > "$work/drc.log" 2>&1 \
  || { tail -20 "$work/drc.log" >&2; exit 1; }

# ACTIVITY AT 100 kS/s
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
  "$root/flow/orcham_logic_activity_tb.sv" > "$work/activity.log" 2>&1 \
  || { cat "$work/activity.log" >&2; exit 1; }
(cd "$work" && vvp -n activity.vvp +vcd="$work/activity.vcd") >> "$work/activity.log" 2>&1 \
  || { tail -20 "$work/activity.log" >&2; exit 1; }
grep -q '^searches = 160$' "$work/activity.log" || { tail -20 "$work/activity.log" >&2; exit 1; }

# FIGURES AT EACH CORNER
# power is taken at typical, where the specification states it
declare -A corner_liberty=([slow]=$ORCHAM_SLOW_LIB [fast]=$ORCHAM_FAST_LIB [typical]=$typical_lib)
for corner in slow fast typical; do
  rm -f "$work/figures_$corner.txt"
  if [ "$corner" = typical ]; then
    export FIGURES_VCD=$work/activity.vcd FIGURES_VCD_SCOPE=orcham_logic_activity_tb/dut
  fi
  DESIGN_NAME=$top FIGURES_RESULTS=$results FIGURES_SDC=$root/flow/orcham_logic.sdc \
  FIGURES_LIBERTY=${corner_liberty[$corner]} FIGURES_OUT=$work/figures_$corner.txt \
    openroad -no_init -threads 2 -exit "$root/flow/figures.tcl" > "$work/figures_$corner.log" 2>&1 \
    || { tail -20 "$work/figures_$corner.log" >&2; exit 1; }
done
echo "flow and figures took $(( $(date +%s) - start )) s" >&2

# REPORT
cd "$root"
python3 -m orcham_meas.flow --reports "$reports" --figures "$work"
