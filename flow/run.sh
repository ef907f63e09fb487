#!/usr/bin/env bash
# hoist_seq through the stock ORFS flow on sky130hd, then its route and slack figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

config=$root/flow/config.mk
work=$root/build/flow
threads=2

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=$threads "$@"
}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Variables as ORFS sees them
setting() {
    local line
    line=$(orfs -s "print-$1") || fail "cannot read $1 from $config"
    if [[ $line != "$1: "?* || $line == *$'\n'* ]]; then
        fail "no single value of $1 in $config"
    fi
    echo "${line#"$1: "}"
}

results=$(setting RESULTS_DIR)
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)

# Flow
# Make only reruns what is older than its inputs, and a changed config.mk is not
# one of them, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS stopped, see $work/flow.log"
fi

# Figures
figures() {
    local name=$1 script=$2
    shift 2
    rm -f "$work/$name.txt"
    if ! env FLOW_RESULTS="$results" FLOW_FIGURES="$work/$name.txt" "$@" \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/$script" \
        > "$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log" >&2
        fail "$script failed for $name, see $work/$name.log"
    fi
    [ -s "$work/$name.txt" ] || fail "$script wrote no figures for $name"
}

figures route route_violations.tcl
figures slow slack.tcl FLOW_CORNER=slow FLOW_LIBERTY="$slow_lib"
figures fast slack.tcl FLOW_CORNER=fast FLOW_LIBERTY="$fast_lib"

cat "$work/route.txt" "$work/slow.txt" "$work/fast.txt"
