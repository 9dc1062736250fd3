#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# model.sh    block runs and channel model at one corner
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?model.sh runs under signoff, which sets SIGNOFF_DIR}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# device models compiled for ngspice, read from the run folder
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
for library in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $osdi/$library.osdi"
done > "$run/.spiceinit"

# deck NAME BODY...: title, corner, cells and the bodies, run in the run folder
header=$SIGNOFF_HEADER
deck() {
    local name=$1
    shift
    {
        echo "* model bench, $name"
        echo ".include $header"
        echo ".include $SIGNOFF_NETLIST"
        for body in "$@"; do echo ".include $body"; done
        echo ".end"
    } > "$run/$name.sp"
    (cd "$run" && ngspice -b "$name.sp" -o "$name.log" > /dev/null 2>&1) || {
        echo "model.sh: ngspice failed on $name, see $run/$name.log" >&2
        exit 1
    }
    if grep -Eqi '^(error|.*fatal)|simulation\(s\) aborted|no convergence' "$run/$name.log"; then
        echo "model.sh: $name did not run cleanly, see $run/$name.log" >&2
        exit 1
    fi
}

# channel reference and its operating point
deck channel "$root/benches/fixture.spice" "$root/circuits/channel.spice" \
    "$root/benches/model_channel.spice"
python3 -m measure.operating_point "$run/channel.log" > "$run/operating_point.spice"

# blocks alone at that operating point
deck transconductor "$run/operating_point.spice" "$root/benches/model_transconductor.spice"
deck blocks "$root/benches/fixture.spice" "$run/operating_point.spice" \
    "$root/benches/model_blocks.spice"
deck comparator "$run/operating_point.spice" "$root/benches/model_comparator.spice"

# block figures, then the model
python3 -m measure.blocks "$run" > "$run/blocks.json"
python3 -m model.channel "$run/blocks.json"

# ---------------------------------------------------------------------------
# calibration replay on this corner's offset spreads
# ---------------------------------------------------------------------------
# Fixed-seed mismatch samples of the output offset and of the comparator's
# offset, each on the corner's mismatch model sections.
samples=10
outputs=()
comparators=()
for seed in $(seq 1 $samples); do
    header=$run/header_seed$seed.spice
    sed -e 's/^\(\.lib .*corner\(MOSlv\|RES\|CAP\)\.lib [a-z_]*\)[[:space:]]*$/\1_mismatch/' \
        -e '/^\.option seed/d' "$SIGNOFF_HEADER" > "$header"
    echo ".option seed=$seed" >> "$header"
    if [ "$(grep -c '_mismatch$' "$header")" != 3 ]; then
        echo "model.sh: no mismatch sections for the MOS, resistors and capacitors in $SIGNOFF_HEADER" >&2
        exit 1
    fi
    deck "output_seed$seed" "$root/benches/fixture.spice" "$run/operating_point.spice" \
        "$root/benches/model_output_offset.spice"
    deck "comparator_seed$seed" "$run/operating_point.spice" "$root/benches/model_comparator.spice"
    outputs+=("$run/output_seed$seed.log")
    comparators+=("$run/comparator_seed$seed.log")
done
python3 -m model.replay "$run/blocks.json" --outputs "${outputs[@]}" \
    --comparators "${comparators[@]}" --comparator-figure comparator_offset_mv
