#!/usr/bin/env bash
# Level shifter up at ss and sf, -40 C, vdda 3.6 V
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# netlists of the shifter and its load
make --no-print-directory build/netlist/shift_up.spice build/netlist/bias.spice

# run folder with the kit's ngspice start-up file
run=build/crossing/shift_up
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"

# one run for each MOS corner
for corner in ss sf; do
    echo "running shift_up at mos_$corner"
    sed "s/^\.lib cornerMOShv\.lib mos_ss$/.lib cornerMOShv.lib mos_$corner/" tb/crossing/shift_up.sp > "$run/shift_up_$corner.sp"
    if ! (cd "$run" && ngspice -b "shift_up_$corner.sp" > "shift_up_$corner.log" 2>&1); then
        echo "ngspice failed at mos_$corner, see $run/shift_up_$corner.log"
        exit 1
    fi
    grep -E '^(vddl|flips_up|flips_down|delay_up_ns|delay_down_ns) = ' "$run/shift_up_$corner.log" | sed "s/^/  mos_$corner: /"
done
