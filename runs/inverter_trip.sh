#!/usr/bin/env bash
# prints the trip point of runs/inverter_trip.sp at tt and ss for two p widths
set -euo pipefail
cd "$(dirname "$0")"
work=$(mktemp -d)
for corner in tt ss; do
    for width in 0.42 0.84; do
        sed -e "1a .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
            -e "s/^.param wp=.*/.param wp=$width/" inverter_trip.sp > "$work/deck.sp"
        printf '%s wp=%s ' "$corner" "$width"
        ngspice -b "$work/deck.sp" 2>&1 | awk '/^trip/ {print $3}'
    done
done
rm -rf "$work"
