#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:-$root/build/digital}
mkdir -p "$out"
sequencer=("$root/rtl/orcham_clock_gate.sv" "$root/rtl/orcham_phases.sv" "$root/rtl/orcham_seq.sv")

# Icarus image for d_cosim (simulation = "ivlng" loads it through libvvp)
iverilog -g2012 -Wall -s search_stim -o "$out/search_stim.vvp" \
  "${sequencer[@]}" "$root/benches/digital/search_stim.sv"

# the same host with far misses after matches, for the far-search deck
iverilog -g2012 -Wall -s search_stim -Psearch_stim.FAR=1 -o "$out/search_far_stim.vvp" \
  "${sequencer[@]}" "$root/benches/digital/search_stim.sv"
