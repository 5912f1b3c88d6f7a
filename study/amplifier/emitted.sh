#!/bin/bash
# Series-feedback decks on the emitted cells

set -euo pipefail

config=study/amplifier/series_emitted.toml
sizing=build/views/sizing.toml
out=build/study_emitted
benches="op closed_loop loop_gain tones cm_step start_from_vdd static_noise"

# Read vcm and the baseband capacitor of the sizing
vcm=$(sed -n '/^\[amplifier\]$/,/^\[/s/^vcm = "\(.*\)V"$/\1/p' "$sizing")
capacitance=$(sed -n '/^\[bb_cap\]$/,/^\[/s/^capacitance = "\(.*\)F"$/\1/p' "$sizing")
if [ -z "$vcm" ] || [ -z "$capacitance" ]; then
    echo "emitted: $sizing holds no vcm or no bb_cap capacitance" >&2
    exit 1
fi
echo "emitted: vcm $vcm, baseband capacitor $capacitance, from $sizing"

# Write the parameter file that the configuration includes
mkdir -p "$out"
rm -f "$out/figures.txt" "$out/cpu.txt"
{
    echo "* Bench parameters of the emitted cells, written by $0 from $sizing"
    echo
    echo ".param vcm_level=$vcm"
    echo ".param bb_capacitance=$capacitance"
} > "$out/parameters.spice"

# Take the kernel pole at each corner with the study's switch and the new capacitor
for pair in tt:8.59 ss_hot:13.52 ff_cold:5.08; do
    corner=${pair%%:*}
    ron=${pair#*:}
    kernel=$(./target/release/algorn kernel --rs 50 --ron "$ron" --duty 0.25 --c "$capacitance")
    pole=$(sed -n 's/^pole_exact = \([0-9.]*\) MHz$/\1/p' <<< "$kernel")
    loss=$(sed -n 's/^loss_exact = \([0-9.]*\) dB$/\1/p' <<< "$kernel")

    # Refuse a loss other than the 0.91 dB that closed_loop takes at every corner
    if [ "$loss" != "0.91" ]; then
        echo "emitted: kernel loss $loss dB at $corner, where closed_loop takes 0.91 dB" >&2
        exit 1
    fi
    echo ".param fkernel_$corner=${pole}e6" >> "$out/parameters.spice"
    echo "emitted: kernel pole $pole MHz at $corner (Ron $ron ohm)"
done

# Run each bench, timed, and collect its figures
for bench in $benches; do
    corners=()
    if [ "$bench" = static_noise ]; then
        corners=(--corner tt)
    fi
    echo "emitted: $bench ${corners[*]:-at every corner}"
    TIMEFORMAT="$bench %U %S %R"
    if ! { time signoff sim "$config" "$bench" --schematic "${corners[@]}" > "$out/$bench.out" 2>&1; } 2>> "$out/cpu.txt"; then
        tail -20 "$out/$bench.out" >&2
        echo "emitted: $bench failed, its output is in $out/$bench.out" >&2
        exit 1
    fi
    count=0
    for log in build/signoff/series_emitted.sim.$bench/spec/$bench/*/run.log; do
        corner=$(basename "$(dirname "$log")")
        lines=$(grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' "$log" | sed -e 's/ = / /' -e "s|^|emitted $bench $corner |")
        echo "$lines" >> "$out/figures.txt"
        count=$((count + $(wc -l <<< "$lines")))
    done
    echo "emitted: $bench gave $count figures, $(tail -1 "$out/cpu.txt" | cut -d' ' -f2-3 | sed 's/ / s user, /') s system"
done

echo "emitted: $(wc -l < "$out/figures.txt") figures in $out/figures.txt"
