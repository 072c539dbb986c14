#!/usr/bin/env bash
# The phase generator through the stock ORFS flow (sky130hd), and its final timing, area and power
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad python3; do
  command -v $tool > /dev/null || { echo "$0: $tool not on PATH" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# flow, run in the work folder because it writes some files where it runs
# The flow's make must not join a make that called us (make -j2 test): its
# jobserver runs the flow's steps out of order.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
if ! timeout 1500 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    BAGDEC_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "$0: the flow failed" >&2
  exit 1
fi
results=$work/results/sky130hd/phasegen/base
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || { echo "$0: the flow left no $f" >&2; exit 1; }
done

# final reports, each corner loaded alone with the SDC's 5% derate
report() {
  RESULTS=$results LIBERTY=$lib/$2 REPORT=$1 PHASEGEN_SDC=$root/flow/phasegen.sdc \
    timeout 600 openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$3" 2>&1 \
    || { tail -20 "$3" >&2; echo "$0: $3 failed" >&2; exit 1; }
}
report timing sky130_fd_sc_hd__ss_100C_1v60.lib timing_slow.log
report timing sky130_fd_sc_hd__ff_n40C_1v95.lib timing_fast.log
report power sky130_fd_sc_hd__tt_025C_1v80.lib power_typical.log

cd "$root"
python3 -m meas.flow "$work"
