#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
log=$out/reset_tb.log

iverilog -g2012 -Wall -s orcham_reset_tb -o "$out/reset_tb.vvp" \
  "$root"/rtl/orcham_{clock_gate,phases,ctrl,logic}.sv "$root/benches/logic/reset_tb.sv"

vvp -n "$out/reset_tb.vvp" > "$log" || { tail -20 "$log" >&2; exit 1; }

grep -E '^unknown output ' "$log" >&2 || true
grep -Eq '^reset test finished after [1-9][0-9]* samples$' "$log" || { tail -20 "$log" >&2; exit 1; }
grep -E '^unknown_outputs = [0-9]+$' "$log"
