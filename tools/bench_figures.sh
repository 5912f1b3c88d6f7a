#!/bin/bash
# Amplifier benches on the schematics, with the CPU time of one run of each

set -euo pipefail

config=signoff/iq_slice.toml
out=build/bench_figures
benches="loop_gain common_mode cm_step startup"

rm -rf "$out"
mkdir -p "$out"

# Run every bench at every corner, common_mode without mismatch
for bench in $benches; do
    echo "bench-figures: $bench at every corner"
    signoff sim "$config" "$bench" --schematic --samples 0 --out "$out/$bench" > "$out/$bench.out" 2>&1 || {
        tail -20 "$out/$bench.out" >&2
        echo "bench-figures: $bench failed, its output is in $out/$bench.out" >&2
        exit 1
    }
    for log in "$out/$bench"/spec/"$bench"/*/run.log; do
        corner=$(basename "$(dirname "$log")")
        grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' "$log" | sed -e 's/ = / /' -e "s|^|$bench $corner |"
    done >> "$out/figures.txt"
done

# Run the row's 30 samples at every corner
echo "bench-figures: common_mode with 30 samples at every corner"
signoff sim "$config" common_mode --schematic --out "$out/common_mode_mc" > "$out/common_mode_mc.out" 2>&1 || {
    tail -20 "$out/common_mode_mc.out" >&2
    exit 1
}
cp "$out/common_mode_mc/spec/values.csv" "$out/samples.csv"

# Time one tt run of each bench as signoff wrote it, with ngspice's own
# count of the transient's time added at the end of its control block
for bench in $benches; do
    run="$out/time/$bench"
    mkdir -p "$run"
    cp "$out/$bench/spec/$bench/tt/run.sp" "$out/$bench/spec/$bench/tt/cells.spice" "$run/"

    # Take sign-off's own .spiceinit, whose one thread keeps a second one from spinning
    cp "$out/$bench/spice/.spiceinit" "$run/"
    sed -i 's/^\.endc$/rusage trantime\n.endc/' "$run/run.sp"
    TIMEFORMAT="%U %S"
    cpu=$( { time (cd "$run" && ngspice -b run.sp > run.log 2>&1); } 2>&1 )
    transient=$(sed -n 's/^Transient analysis time = \([0-9.eE+-]*\).*$/\1/p' "$run/run.log")
    echo "$bench $cpu ${transient:-0}" >> "$out/cpu.txt"
    echo "bench-figures: one tt run of $bench took $cpu s user and system"
done

echo "bench-figures: $(wc -l < "$out/figures.txt") figures in $out/figures.txt"
