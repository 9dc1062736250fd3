#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# mismatch_dc.sh    X and OUT common modes over mismatch seeds
# ---------------------------------------------------------------------------
# usage: benches/mismatch_dc.sh SAMPLES CORNER...
# JOBS (default 2) sets how many ngspice runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
samples=$1
shift
jobs=${JOBS:-2}
limit_mv=50

# runs, nominal and seeded
runs=()
for corner in "$@"; do
    runs+=("$corner nominal")
    for seed in $(seq 1 "$samples"); do runs+=("$corner $seed"); done
done
for entry in "${runs[@]}"; do
    read -r corner seed <<< "$entry"
    build=$root/build/mismatch_dc/$corner
    if [ "$seed" = nominal ]; then
        "$root/benches/run_corner.sh" "$root/benches/common_mode_dc.sp" "$corner" "$build/nominal" &
    else
        "$root/benches/run_corner.sh" "$root/benches/common_mode_dc.sp" "$corner" "$build/seed$seed" "$seed" &
    fi
    while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
done
wait

# errors against the nominal sample
status=0
for corner in "$@"; do
    build=$root/build/mismatch_dc/$corner
    folders=()
    for seed in $(seq 1 "$samples"); do folders+=("$build/seed$seed"); done
    if ! result=$(cd "$root" && python3 -m measure.common_mode "$build/nominal" "${folders[@]}"); then
        status=1
        continue
    fi
    echo "$result" | sed "s/^/$corner /"
    worst=$(echo "$result" | sed -n 's/^worst_cm_error_mv = //p')
    verdict=$(awk -v worst="$worst" -v limit="$limit_mv" \
        'BEGIN { print (worst <= limit) ? "met" : "missed" }')
    echo "$corner worst $worst mV, $verdict ($limit_mv mV allowed)"
done
exit $status
