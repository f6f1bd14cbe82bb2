#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
log=$out/orcham_logic_tb.log

iverilog -g2012 -Wall -s orcham_logic_tb -o "$out/orcham_logic_tb.vvp" \
  "$root"/rtl/orcham_{clock_gate,phases,ctrl,logic}.sv "$root/model/orcham_model.sv" \
  "$root/benches/logic/orcham_logic_tb.sv"

vvp -n "$out/orcham_logic_tb.vvp" > "$log" || { tail -20 "$log" >&2; exit 1; }

# Failed checks go to stderr, because their text holds "name = value" pairs.
# Figures count only from a run that reached its last scenario.
grep -E '^(FAIL|ERROR)' "$log" | head -40 >&2 || true
grep -qx 'logic bench finished' "$log" || { tail -20 "$log" >&2; exit 1; }
grep -E '^(searches|plate_moves|failures) = [0-9]+$' "$log"
