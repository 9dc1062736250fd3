#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_samples.sh    one deck over fixed-seed mismatch samples
# ---------------------------------------------------------------------------
# usage: benches/run_samples.sh DECK NAME SAMPLES CORNER...
# Runs go to build/NAME/CORNER/seedN. JOBS (default 2) sets how many ngspice
# runs go at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1
name=$2
samples=$3
shift 3
jobs=${JOBS:-2}

for corner in "$@"; do
    for seed in $(seq 1 "$samples"); do
        "$root/benches/run_corner.sh" "$deck" "$corner" "$root/build/$name/$corner/seed$seed" "$seed" &
        while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
    done
done
wait
