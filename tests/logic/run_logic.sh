#!/usr/bin/env bash
# Logic benches of hoist_seq, run from the project root
set -u

build=build/logic
mkdir -p "$build"
status=0

run_bench() {
    local name=$1
    shift
    rm -f "$build/$name.log" "$build/$name.vvp"
    if ! iverilog -g2012 -o "$build/$name.vvp" rtl/hoist_seq.sv "$@" 2> "$build/$name.build.log"; then
        cat "$build/$name.build.log" >&2
        echo "$name: compile failed" >&2
        return 1
    fi
    if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
        cat "$build/$name.log" >&2
        echo "$name: run failed" >&2
        return 1
    fi
}

run_bench hoist_seq_tb tests/logic/hoist_seq_tb.sv || status=1
run_bench hoist_seq_reset_tb tests/logic/hoist_seq_reset_tb.sv || status=1

# Figure lines
for figure in "hoist_seq_tb failures" "hoist_seq_tb checks" "hoist_seq_reset_tb reset_unknown_bits"; do
    read -r bench name <<< "$figure"
    line=$(grep -E "^$name = [0-9]+$" "$build/$bench.log" 2> /dev/null | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no figure in $build/$bench.log" >&2
        status=1
    else
        echo "$line"
    fi
done

exit $status
