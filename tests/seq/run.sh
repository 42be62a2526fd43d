#!/usr/bin/env bash
# Sequencer bench around the model and reset test, in Icarus; prints failures and unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"

for file in model/nicop.sv rtl/nicop_seq.sv tests/seq/nicop_seq_tb.sv tests/seq/nicop_seq_reset.sv; do
  [ -f "$file" ] || { echo "seq: $file is missing" >&2; exit 1; }
done

# Each run's log is kept, and only its verdict lines reach the output. A figure that is not
# printed exactly once fails the script, so a crash never reads as zero.
run() {
  local name=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; exit 1; }
  vvp -n "$work/$name.vvp" >> "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; exit 1; }
  grep -E '^(pass|FAIL|unknown|checked) ' "$work/$name.log" || true
  local count
  count=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
  [ "$count" = 1 ] || { echo "seq: $name printed '$figure = N' $count times, see $work/$name.log" >&2; exit 1; }
  grep -E "^$figure = " "$work/$name.log"
}

run bench failures model/nicop.sv rtl/nicop_seq.sv tests/seq/nicop_seq_tb.sv
run reset unknown_outputs rtl/nicop_seq.sv tests/seq/nicop_seq_reset.sv
