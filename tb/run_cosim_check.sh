#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_cosim_check.sh    ngspice run of the co-simulated calibration logic
# ---------------------------------------------------------------------------
set -euo pipefail

corner=${1:-typ}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${COSIM_RUN_DIR:-$root/build/cosim_check}/$corner
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# corner settings
case $corner in
    typ)       mos=tt; res=typ; vdd=1.20; temp=27  ;;
    slow_cold) mos=ss; res=wcs; vdd=1.08; temp=-20 ;;
    slow_hot)  mos=ss; res=wcs; vdd=1.08; temp=85  ;;
    fast_cold) mos=ff; res=bcs; vdd=1.32; temp=-20 ;;
    fast_hot)  mos=ff; res=bcs; vdd=1.08; temp=85  ;;
    *) echo "run_cosim_check.sh: unknown corner $corner" >&2; exit 2 ;;
esac

# logic
mkdir -p "$root/build/rtl" "$run"
# Built under a private name and renamed, so that a run of another corner
# never loads a half-written file.
image=$root/build/rtl/calibration_cosim.vvp
iverilog -g2012 -Wall -o "$image.$$" -s calibration_cosim \
    "$root/rtl/calibration_cosim.sv" "$root/rtl/calibration.sv"
mv -f "$image.$$" "$image"

# deck with $ROOT resolved and the corner header after the title line
sed "s|\$ROOT|$root|g" "$root/circuits/calibration_logic.spice" > "$run/calibration_logic.spice"
{
    head -n 1 "$root/tb/cosim_check.sp"
    echo ".param vdd = $vdd"
    echo ".temp $temp"
    echo ".lib $models/cornerMOSlv.lib mos_$mos"
    echo ".lib $models/cornerRES.lib res_$res"
    echo ".lib $models/cornerCAP.lib cap_$res"
    echo ".include $cells"
    tail -n +2 "$root/tb/cosim_check.sp" |
        sed -e "s|\$ROOT/circuits/calibration_logic.spice|$run/calibration_logic.spice|" \
            -e "s|\$ROOT|$root|g"
} > "$run/cosim_check.sp"

# simulate
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
status=0
(cd "$run" && PDK=ihp-sg13g2 ngspice -b cosim_check.sp > cosim_check.log 2>&1) || status=$?
grep -E '^[a-z_]+ = ' "$run/cosim_check.log" || true
if [ "$status" -ne 0 ]; then
    echo "run_cosim_check.sh: ngspice exited with status $status, see $run/cosim_check.log" >&2
    exit 1
fi

# every figure must be a number, and the failure count must be zero
number='-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?'
figures=$(grep -cE '^[a-z_]+ = ' "$run/cosim_check.log" || true)
valid=$(grep -cEx "[a-z_]+ = $number" "$run/cosim_check.log" || true)
if [ "$figures" -ne 10 ] || [ "$valid" -ne 10 ]; then
    echo "run_cosim_check.sh: $valid of 10 figures printed, see $run/cosim_check.log" >&2
    exit 1
fi
grep -qx 'cosim_failures = 0' "$run/cosim_check.log"
