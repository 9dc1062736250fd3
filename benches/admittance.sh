#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# admittance.sh    gate-net admittance and coupling of the drawn array
# ---------------------------------------------------------------------------
# usage: benches/admittance.sh CORNER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
build=$root/build/admittance/$corner
extracted=$root/build/extracted
netlist=$extracted/transconductor.spice
mkdir -p "$build"

# the array's couplings, on the blocks that make extracted writes
[ -f "$netlist" ] || { echo "admittance.sh: no $netlist, run make extracted" >&2; exit 1; }
python3 -m measure.coupling "$netlist" || status=$?

# Amplifier with sense sources on the gate nets. The array's gate pins are
# renamed so that each sense source sits between the input network and the
# array, and the gate nets are passed up through the amplifier as pins.
ports="gp_n gp_p gn_n gn_p gp_n_array gp_p_array gn_n_array gn_p_array"
{
    echo "* amplifier with gate-net sense sources, written by benches/admittance.sh"
    sed -n '/^\.subckt amplifier_core /,/^\.ends amplifier_core$/p' "$root/circuits/channel.spice" |
        sed -e "s/^\.subckt amplifier_core /.subckt amplifier_core_sensed $ports /" \
            -e 's/^\.ends amplifier_core$/.ends amplifier_core_sensed/' \
            -e 's/^Xgm gp_n gp_p gn_n gn_p /Xgm gp_n_array gp_p_array gn_n_array gn_p_array /'
    sed -n '/^\.subckt amplifier /,/^\.ends amplifier$/p' "$root/circuits/channel.spice" |
        sed -e "s/^\.subckt amplifier /.subckt amplifier_sensed $ports /" \
            -e 's/^\.ends amplifier$/.ends amplifier_sensed/' \
            -e "s/^Xcore /Xcore $ports /" -e 's/ amplifier_core$/ amplifier_core_sensed/'
    sed -e "s/^Xamp /Xamp $ports /" \
        -e 's/ amplifier$/ amplifier_sensed/' -e "s|\$ROOT|$root|g" "$root/benches/ac_setup.spice"
    for net in gp_n gp_p gn_n gn_p; do
        echo "vsense_$net $net ${net}_array 0"
    done
} > "$build/setup_sensed.spice"
grep -q '^Xgm gp_n_array' "$build/setup_sensed.spice" &&
    grep -q "^Xcore $ports " "$build/setup_sensed.spice" &&
    grep -q ' amplifier_core_sensed$' "$build/setup_sensed.spice" &&
    grep -q ' amplifier_sensed$' "$build/setup_sensed.spice" ||
    { echo "admittance.sh: the sense sources could not be placed" >&2; exit 1; }

# extracted blocks in place of their schematics
EXTRACTED=$extracted "$root/benches/run_corner.sh" "$root/benches/admittance.sp" "$corner" "$build"
python3 -m measure.admittance "$build"
exit ${status:-0}
