#!/usr/bin/env bash
# usage: scripts/flow.sh [OUT]   (default $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give an output folder}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=$out/orfs
export RESULTS_DIR=$work/results/ihp-sg13g2/adc_ctrl/base
logs=$work/logs/ihp-sg13g2/adc_ctrl/base

# stock flow, two cores
rm -rf "$work"
rm -f "$out"/timing_*.rpt "$out"/adc_ctrl.*
if ! make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: ORFS stopped, see $out/flow.log" >&2
  exit 1
fi

# each Liberty corner timed on its own
for corner in slow fast; do
  case $corner in
    slow) lib=$kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_LIB=$lib TIMING_REPORT=$out/timing_$corner.rpt \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1
done

# routed netlists
CDL_MASTERS=$kit/cdl/sg13g2_stdcell.cdl CDL_OUT=$out/adc_ctrl.cdl \
  openroad -exit -no_init -no_splash -threads 1 "$root/flow/cdl.tcl" > "$out/cdl.log" 2>&1
cp "$RESULTS_DIR/6_final.v" "$out/adc_ctrl.v"
(cd "$root" && python3 -m scripts.cdl_spice "$out/adc_ctrl.cdl" "$kit/spice/sg13g2_stdcell.spice" "$out/adc_ctrl.spice")

python3 "$root/scripts/flow_figures.py" --route "$logs/5_2_route.log" \
  --corner "slow=$out/timing_slow.rpt" --corner "fast=$out/timing_fast.rpt"
