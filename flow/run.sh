#!/usr/bin/env bash
# Command bench `flow`: rtl/lf_seq.sv through the kit's stock OpenROAD-flow-scripts (flow/config.mk),
# in its own work folder ($SIGNOFF_DIR/orfs, or build/flow/orfs outside signoff); then
# leifilt/measure/flow_figures.py prints violations, the register-to-register setup and hold slack and
# the SLEEP -> EN path's delay and slack at the slow and fast corners from the flow's final reports.  Runs from the project's root; exits non-zero when anything fails to run.
set -euo pipefail

ROOT=$(pwd)
[ -f "$ROOT/flow/config.mk" ] || { echo "flow: run from the project's root (no flow/config.mk)" >&2; exit 1; }
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME ($FLOW_HOME) holds no flow Makefile" >&2; exit 1; }
for t in make openroad yosys python3; do
    command -v "$t" >/dev/null || { echo "flow: missing tool $t" >&2; exit 1; }
done

WORK=${SIGNOFF_DIR:-$ROOT/build/flow}/orfs
rm -rf "$WORK"
mkdir -p "$WORK"
export FLOW_HOME TMPDIR=/tmp TERM=${TERM:-dumb}
unset PDK                                   # another kit's name in the environment is not ours

# two threads at most (the machine is shared)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        NUM_CORES=2 finish drc >"$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow: the flow failed, see $WORK/flow.log" >&2
    exit 1
fi
python3 -m leifilt.measure.flow_figures "$WORK"
