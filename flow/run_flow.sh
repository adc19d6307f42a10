#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh    Stock OpenROAD flow of the soft-start sequencer
# ==============================================================================
# Every run starts from an empty build/flow. The flow's own output goes to
# build/flow/flow.log, so that the bench prints only its figures.
# The flow bench took 70 s of wall time and 77 s of CPU time, on two threads,
# in `signoff run signoff/hybrid.toml --only spec --items 'flow_*'` on 0917863.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: no OpenROAD flow under FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# Run from the work folder, so that files the tools drop in their current
# folder stay out of FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 "${@:-finish}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed; see build/flow/flow.log" >&2
    exit 1
fi
