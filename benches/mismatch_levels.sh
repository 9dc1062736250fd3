#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# mismatch_levels.sh    X and OUT levels over mismatch seeds
# ---------------------------------------------------------------------------
# usage: benches/mismatch_levels.sh CORNER SAMPLES
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
samples=$2
build=$root/build/mismatch_levels/$corner
mkdir -p "$build"

# runs, four at a time
folders=()
for seed in $(seq 1 "$samples"); do
    "$root/benches/run_corner.sh" "$root/benches/levels_dc.sp" "$corner" "$build/seed$seed" "$seed" &
    folders+=("$build/seed$seed")
    if (( seed % 4 == 0 )); then wait; fi
done
wait

# X difference within 50 mV, every node 0.25 V from either rail
report=$(cd "$root" && python3 -m measure.levels "${folders[@]}")
echo "$report" | sed "s/^/$corner /"
figure() {
    echo "$report" | sed -n "s/^$1 = //p"
}
verdict=met
python3 -c "import sys; sys.exit(0 if $(figure worst_x_diff_mv) <= 50 and $(figure worst_headroom_v) >= 0.25 else 1)" || verdict=missed
echo "$corner mismatch levels $verdict (50 mV of X difference and 0.25 V of headroom allowed)"
[ "$verdict" = met ]
