#!/bin/sh
# ------------------------------------------------------------------------------
# map.sh    Map the row decoder with every written library
# ------------------------------------------------------------------------------

set -u
if [ "$#" -eq 0 ]; then
    echo "map: no library was given, so nothing was mapped" >&2
    exit 1
fi
mkdir -p build/map
failed=0
for liberty in "$@"; do
    name=$(basename "$liberty" .lib)
    log=build/map/$name.log
    if LIBERTY="$liberty" NETLIST=build/map/$name.v TMPDIR=/tmp yosys -c synth/map.tcl > "$log" 2>&1; then
        cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ { count = $1 } END { print count }' "$log")
        echo "map: $name mapped the decoder to $cells cells"
    else
        echo "map: $name did not map the decoder; see $log" >&2
        failed=1
    fi
done
exit $failed
