#!/bin/sh
set -e
run="${SIGNOFF_DIR:?}"
export TMPDIR="${TMPDIR:-/tmp}"

python3 -m epiresidualcount.logic_cases "$run/cases.txt"

rm -rf "$run/obj"
if ! verilator --cc --exe --build -j 2 -Wall -Wno-fatal --top-module conversion_control --Mdir "$run/obj" \
        -o logic_tb rtl/conversion_control.sv benches/logic_tb.cpp > "$run/build.log" 2>&1; then
    tail -n 20 "$run/build.log" >&2
    exit 1
fi

"$run/obj/logic_tb" "$run/cases.txt"
