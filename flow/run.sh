#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# every run starts from synthesis, so its reports and its wall time are its own
rm -rf "$work"
mkdir -p "$work"

[ $# -gt 0 ] || set -- finish

start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
}
echo "wall_s = $(( $(date +%s) - start ))" > "$work/wall.txt"
