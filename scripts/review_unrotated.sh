#!/usr/bin/env bash
# Phase error with every slice in one combiner order
# The copy changes the schematic of the array, so this run simulates the schematic, not the drawn array.
set -euo pipefail
corner=${1:-ss_hot}
root=$(pwd)
copy=build/unrotated

# Copy the tracked sources and unrotate the array
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | tar --null -T - -cf - | tar -xf - -C "$copy"
tclsh scripts/unrotate.tcl "$copy/cells/slice_array.spice"
sed -i 's/xs\([0-3]\)_bottom/xs\1.bottom/g' "$copy/benches/tx_phases.sp"

echo "review_unrotated: tx_phases at $corner, every slice in one order"
(cd "$copy" && signoff sim signoff/gayal_quad.toml tx_phases --schematic --corner "$corner" -j 1 --out build/signoff/unrotated) | tee "$root/build/unrotated.log"
