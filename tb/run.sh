#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

# Value of the one "NAME = N" line of a log
count() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ "$(printf '%s' "$value" | grep -c '')" -ne 1 ]; then
        echo "$2: no single '$1 = N' line" >&2
        exit 1
    fi
    printf '%s\n' "$value"
}

# BENCH AROUND THE MODEL
iverilog -g2012 -s dulfuse_seq_tb -o "$dir/seq_tb.vvp" \
    tb/dulfuse_seq_tb.sv rtl/dulfuse_seq.sv model/dulfuse_model.sv
vvp -n "$dir/seq_tb.vvp" > "$dir/seq_tb.log" 2>&1
failures=$(count failures "$dir/seq_tb.log")
grep -m 10 '^FAIL' "$dir/seq_tb.log" >&2 || true

# RESET TEST
iverilog -g2012 -s dulfuse_seq_reset_tb -o "$dir/reset_tb.vvp" \
    tb/dulfuse_seq_reset_tb.sv rtl/dulfuse_seq.sv
vvp -n "$dir/reset_tb.vvp" > "$dir/reset_tb.log" 2>&1
unknowns=$(count unknowns "$dir/reset_tb.log")
grep -m 10 '^UNKNOWN' "$dir/reset_tb.log" >&2 || true

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
