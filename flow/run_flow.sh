#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_flow.sh  --  stock sky130hd flow of the capture controller
# ------------------------------------------------------------------
# usage: flow/run_flow.sh [WORK_FOLDER]   (default build/flow)
set -euo pipefail

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$(realpath -m "${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}")"
PYTHON="${PYTHON:-python3}"

# tools and kit
for tool in make yosys openroad "$PYTHON"; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not installed"; exit 1; }
done
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in $FLOW_HOME"; exit 1; }
for lib in ss_n40C_1v60 ff_n40C_1v95; do
  file="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$lib.lib"
  test -f "$file" || { echo "flow: missing $file"; exit 1; }
done
case "$WORK" in
  "$ROOT"/build/*|"${SIGNOFF_DIR:-/nonexistent}"*) ;;
  *) echo "flow: $WORK is outside build/"; exit 1 ;;
esac

# fresh run
rm -rf "$WORK/flow_work"
mkdir -p "$WORK/flow_work"
cd "$WORK/flow_work"

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" NOWSEM_ROOT="$ROOT" \
     WORK_HOME="$WORK/flow_work" finish > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 flow.log
  echo "flow: the stock flow failed with status $status"
  exit 1
fi

# figures from the flow's own reports
cd "$ROOT"
"$PYTHON" -m nowsem_meas.flow_report "$WORK/flow_work"
