#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:-$root/build/rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/orcham_seq_tb.vvp" \
  "$root/rtl/orcham_clock_gate.sv" "$root/rtl/orcham_phases.sv" "$root/rtl/orcham_seq.sv" \
  "$root/tests/rtl/orcham_seq_tb.sv"

# A run that ends without its summary line fails as well
vvp -n "$out/orcham_seq_tb.vvp" | tee "$out/orcham_seq_tb.log"
grep -Eq '^[0-9]+ passed, 0 failed$' "$out/orcham_seq_tb.log"
