#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossed.sh    shortest benches at crossed corners
# ---------------------------------------------------------------------------
# usage: benches/crossed.sh [CORNER...]
# JOBS (default 2) sets how many ngspice runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${JOBS:-2}
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(slow_cold_high typ_low_hot fast_hot_wcs slow_cold_bcs fast_cold_wcs slow_fast fast_slow)

# runs, longest first
for corner in "${corners[@]}"; do
    for bench in ac startup loop block_bias block_comparator block_trim_dac block_input_short; do
        "$root/benches/run_corner.sh" "$root/benches/$bench.sp" "$corner" \
            "$root/build/crossed/$corner/$bench" &
        while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
    done
done
wait

# post programs, as in signoff/pga.toml
for corner in "${corners[@]}"; do
    folder=$root/build/crossed/$corner
    (
        cd "$root"
        python3 -m measure.ac_figures "$folder/ac" > "$folder/ac/post.log" || true
        python3 -m measure.loop_figures "$folder/loop" differential xcm outcm cmpath \
            --not-pm cmpath --cm cmpath > "$folder/loop/post.log" || true
        python3 -m measure.settle "$folder/startup" --file startup.txt:ramp \
            --file release.txt:release --state > "$folder/startup/post.log" || true
    )
done

# table against limits and budgets
folders=()
for corner in "${corners[@]}"; do folders+=("$root/build/crossed/$corner"); done
cd "$root" && python3 -m measure.crossed "${folders[@]}"
