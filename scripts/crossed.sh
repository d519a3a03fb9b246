#!/usr/bin/env bash
# Shortest block benches at the crossed corners
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossed
mkdir -p "$out"
corners="ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs tt_hot_lv tt_cold_lv"
jobs=${JOBS:-2}

# Run the LO path and the slice check at every crossing, two at a time
for corner in $corners; do
    echo "$corner tclsh benches/dev/run.tcl $corner benches/dev/lo_gen.sp lo_gen"
    echo "$corner tclsh benches/dev/slice_check.tcl $corner slice_check"
done | xargs -P "$jobs" -L 1 sh -c '
    corner=$1; name=$(eval echo \${$#}); shift
    command=$(echo "$@" | sed "s/ [a-z_]*\$//")
    echo "crossed: $name at $corner"
    if $command > "'"$out"'/$name-$corner.log" 2>&1; then
        echo "crossed: $name at $corner done"
    else
        echo "crossed: $name at $corner FAILED (see '"$out"'/$name-$corner.log)"
    fi
' sh

# Print the figures side by side
for name in lo_gen slice_check; do
    for corner in $corners; do
        echo "== $name at $corner"
        grep -E "^\s*[a-z0-9_]+ = " "$out/$name-$corner.log"
    done
done
