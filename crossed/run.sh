#!/usr/bin/env bash
# regtap crossed corners
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossed/crossed.toml
out=build/crossed
jobs=${JOBS:-2}
benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
    benches=(shifter startup comparator offset loop trim monitor dnl)
fi

# run each bench at its rows' corners, two ngspice runs at a time
mkdir -p "$out"
failed=()
for bench in "${benches[@]}"; do
    echo "== crossed $bench"
    if ! signoff sim "$config" "$bench" -j "$jobs" --out "$out/$bench" | tee "$out/$bench.txt"; then
        failed+=("$bench")
    fi
done

# report the benches with a row not met or not measured
if [ ${#failed[@]} -gt 0 ]; then
    echo "== crossed: failed in ${failed[*]}"
    exit 1
fi
echo "== crossed: every row met"
