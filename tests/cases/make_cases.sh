#!/bin/sh
# Regenerates the ngspice outputs (*.txt) in each case folder from the deck beside them.
# The outputs are generated files: edit the decks and run this script, never the outputs.
# Needs ngspice 45 and PDK_ROOT naming an installed IHP SG13G2 kit.
set -eu

cases=$(cd "$(dirname "$0")" && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# kit models, one thread
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for library in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi $library"
    done
} > "$scratch/.spiceinit"

for case in divider_tc resistor_noise rppd_reversed device_stress mos_margin noise_model_blocks rppd_typical rppd_mismatch_off; do
    mkdir "$scratch/$case"
    cp "$cases/$case/$case.sp" "$scratch/$case/"
    (cd "$scratch/$case" && SPICE_USERINIT_DIR="$scratch" ngspice -b "$case.sp" > ngspice.log 2>&1) || {
        cat "$scratch/$case/ngspice.log" >&2
        exit 1
    }
    cp "$scratch/$case"/*.txt "$cases/$case/"
done
