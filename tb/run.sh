#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out"
cd "$root"

rtl=rtl/dunring_trim.sv
model=model/dunring_model.sv
typical=tests/cases/model_typical.txt

for file in "$rtl" "$model" "$typical"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# BUILD
iverilog -g2012 -o "$out/bench.vvp" tb/dunring_trim_tb.sv "$rtl" "$model"
iverilog -g2012 -o "$out/reset.vvp" tb/dunring_trim_reset.sv "$rtl"

# Rings at one frequency take the typical parameters with a flat curve.
flat_ring() {
    local khz=$1 file="$out/ring_${1}khz.txt"
    grep -v '^[[:space:]]*curve_f_khz' "$typical" > "$file"
    echo "curve_f_khz $khz $khz $khz $khz $khz $khz $khz $khz" >> "$file"
    echo "$file"
}

# A run that prints no result stops the bench with an error, so a crash
# never counts as zero failures.
total=0
run_case() {
    local name=$1 log="$out/$1.log" found
    shift
    vvp -n "$out/bench.vvp" "$@" > "$log" 2>&1 || true
    found=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    if [ -z "$found" ]; then
        echo "no result from $name, see $log" >&2
        exit 1
    fi
    grep '^FAIL' "$log" | head -n 10 | sed "s/^/$name: /" || true
    echo "$name: $found failed"
    total=$((total + found))
}

# FLAT RINGS
seed=1
for khz in 0 30 100 150 300; do
    run_case "ring_${khz}khz" +case=ring +ring_khz=$khz +seed=$seed +model_params="$(flat_ring $khz)"
    seed=$((seed + 1))
done

# CLOCK PHASE
for seed in 11 12 13 14; do
    run_case "phase_100khz_seed$seed" +case=ring +ring_khz=100 +seed=$seed +model_params="$(flat_ring 100)"
done
for seed in 15 16; do
    run_case "phase_300khz_seed$seed" +case=ring +ring_khz=300 +seed=$seed +model_params="$(flat_ring 300)"
done

# RING STOPPING MID-WINDOW
seed=21
for khz in 30 100 300; do
    run_case "stop_${khz}khz" +case=stop +ring_khz=$khz +seed=$seed +model_params="$(flat_ring $khz)"
    seed=$((seed + 1))
done

# TYPICAL RING, FULL SEARCH AND SEQUENCES
for seed in 31 32; do
    run_case "sequence_seed$seed" +case=sequence +seed=$seed +model_params="$typical"
done

# RESET
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || true
unknown=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$out/reset.log" | tail -n 1)
if [ -z "$unknown" ]; then
    echo "no result from the reset test, see $out/reset.log" >&2
    exit 1
fi
grep '^unknown output' "$out/reset.log" || true

echo "failures = $total"
echo "reset_unknown = $unknown"
