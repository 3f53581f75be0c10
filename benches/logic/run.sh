#!/usr/bin/env bash
# Controller benches in Icarus Verilog
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:?give an output folder or set SIGNOFF_DIR}}
mkdir -p "$out"
model=${BIPHASE_MODEL:-$root/model/biphase_model.sv}
params=${BIPHASE_MODEL_PARAMS:-$root/model/params_tt.txt}
cells=${PDK_ROOT:?PDK_ROOT must name the kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

for file in "$model" "$params" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -f "$file" ]; then
        echo "logic: $file is missing" >&2
        exit 1
    fi
done

# The kit's cell models hold specify paths that Icarus only warns about.
compile() {
    local name=$1
    shift
    echo "logic: compiling $name"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" "$root/rtl/biphase_ctrl.sv" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$out/$name.compile.log" 2>&1; then
        grep -v "sorry: ifnone" "$out/$name.compile.log" | tail -n 20 >&2
        echo "logic: $name does not compile" >&2
        exit 1
    fi
}

# run one bench and keep its counts
simulate() {
    local name=$1
    shift
    echo "logic: running $name"
    if ! vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; then
        tail -n 20 "$out/$name.log" >&2
        echo "logic: $name stopped with an error" >&2
        exit 1
    fi
    grep -E "^(logic|reset|FAIL|UNKNOWN)" "$out/$name.log" | head -n 60 || true
}

count() {
    local name=$1 key=$2 value
    value=$(sed -n "s/^$key = \([0-9][0-9]*\)$/\1/p" "$out/$name.log")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
        echo "logic: $name printed no single $key" >&2
        exit 1
    fi
    echo "$value"
}

compile burst "$root/benches/logic/biphase_ctrl_tb.sv" "$model"
compile reset "$root/benches/logic/biphase_ctrl_reset_tb.sv"
simulate burst +model_params="$params"
simulate reset

burst_failures=$(count burst failures)
reset_failures=$(count reset failures)
unknown=$(count reset unknown_outputs)
echo "failures = $(( burst_failures + reset_failures ))"
echo "unknown_outputs = $unknown"
