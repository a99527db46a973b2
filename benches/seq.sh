#!/bin/sh
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/seq_tb.vvp" "$root/rtl/ventap_seq.sv" "$root/model/ventap_model.sv" "$here/seq_tb.sv" 2> "$work/compile.log"; then
    cat "$work/compile.log" >&2
    echo "seq: compilation failed" >&2
    exit 1
fi

vvp -n "$work/seq_tb.vvp" > "$work/run.log" 2>&1
status=$?
grep -v -E '^(failures|unknowns) = [0-9]+$' "$work/run.log" >&2
if [ $status -ne 0 ] || [ "$(grep -c -E '^(failures|unknowns) = [0-9]+$' "$work/run.log")" -ne 2 ]; then
    echo "seq: simulation did not complete" >&2
    exit 1
fi
grep -E '^(failures|unknowns) = [0-9]+$' "$work/run.log"
