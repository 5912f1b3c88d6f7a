#!/bin/bash
# CPU time of the benches of the last sign-off run

set -euo pipefail

config=${BENCH_CPU_CONFIG:-signoff/iq_slice.toml}
signoff_dir=${BENCH_CPU_RUNS:-build/signoff/iq_slice}
out=${BENCH_CPU_OUT:-build/bench_cpu}
ngspice=${NGSPICE:-ngspice}
samples=${BENCH_CPU_SAMPLES:-3}

spec=$signoff_dir/spec
values=$spec/values.csv
spiceinit=$signoff_dir/spice/.spiceinit

fail() {
    echo "bench-cpu: $*" >&2
    exit 1
}

for file in "$config" "$values" "$spiceinit"; do
    [ -f "$file" ] || fail "$file is missing; run make signoff first"
done

# Find the include of the configuration, which holds the corners
include=$(sed -n 's/^include = "\(.*\)"$/\1/p' "$config")
configs="$config"
if [ -n "$include" ]; then
    [ -f "$include" ] || fail "$include, included by $config, is missing"
    configs="$config $include"
fi

# Read corners, benches and the rows of each bench
# shellcheck disable=SC2086
corners=$(awk '/^\[\[/ { section = $0 } section == "[[corner]]" && /^name = / { gsub(/"/, "", $3); print $3 }' $configs)
# shellcheck disable=SC2086
benches=$(awk '/^\[\[/ { section = $0 } section == "[[bench]]" && /^name = / { gsub(/"/, "", $3); print $3 }' $configs)
[ -n "$corners" ] || fail "no [[corner]] in $configs"
[ -n "$benches" ] || fail "no [[bench]] in $configs"

rows_of() {
    # shellcheck disable=SC2086
    awk -v bench="$1" '
        /^\[\[/ { section = $0; name = "" }
        section == "[[spec]]" && /^name = / { name = $3; gsub(/"/, "", name) }
        section == "[[spec]]" && /^figure = / {
            figure = $3; gsub(/"/, "", figure)
            if (index(figure, bench ".") == 1 && name != "") print name
        }' $configs
}

rm -rf "$out"
mkdir -p "$out"
printf 'bench folder user_s system_s transient_s simulated_us\n' > "$out/runs.txt"

# Take the netlist and the corners of each bench from the rows it serves
values_of() {
    local bench=$1 column=$2 rows
    rows=$(rows_of "$bench" | tr '\n' ' ')
    [ -n "$rows" ] || fail "$bench serves no row in $configs"
    awk -F, -v rows=" $rows" -v column="$column" '{ sub(/\r$/, "") } NR > 1 && index(rows, " " $1 " ") { print $column }' "$values"
}

netlist_of() {
    local bench=$1 kinds
    kinds=$(values_of "$bench" 5 | sort -u)
    case "$kinds" in
        layout) echo extracted ;;
        schematic) echo schematic ;;
        "") fail "no row of $bench in $values" ;;
        *) fail "rows of $bench ran on more than one netlist: $(echo $kinds)" ;;
    esac
}

# Copy one run folder, time it and hold its figures to sign-off's
time_run() {
    local bench=$1 folder=$2
    local source=$spec/$bench/$folder copy=$out/$bench/$folder
    [ -f "$source/run.sp" ] || fail "$source/run.sp is missing"
    [ -f "$source/run.log" ] || fail "$source/run.log is missing"
    mkdir -p "$copy"
    find "$source" -maxdepth 1 -type f ! -name 'run.log*' -exec cp {} "$copy/" \;
    cp "$spiceinit" "$copy/.spiceinit"

    # Add ngspice's own count of the transient and the simulated span
    grep -q '^\.endc$' "$copy/run.sp" || fail "$source/run.sp has no .endc"
    local transient=no
    if grep -qiE '^\.?tran ' "$copy/run.sp"; then
        transient=yes
    fi
    awk -v transient=$transient '
        { lines[NR] = $0; if ($0 == ".endc") last = NR }
        END {
            for (i = 1; i <= NR; i++) {
                if (i == last) {
                    print "rusage trantime"
                    if (transient == "yes") {
                        print "let bench_cpu_end = 1e6 * vecmax(tran1.time)"
                        print "echo \"bench_cpu_simulated_us = $&bench_cpu_end\""
                    }
                }
                print lines[i]
            }
        }' "$copy/run.sp" > "$copy/run.timed.sp"

    local timing
    TIMEFORMAT="%U %S"
    timing=$( { time (cd "$copy" && "$ngspice" -b run.timed.sp > run.log 2>&1); } 2>&1 ) ||
        fail "ngspice failed on $copy/run.timed.sp, see $copy/run.log"
    [[ $timing =~ ^([0-9]+\.[0-9]+)\ ([0-9]+\.[0-9]+)$ ]] || fail "unparsed time of $copy: $timing"
    local user=${BASH_REMATCH[1]} system=${BASH_REMATCH[2]}

    # The copy must print what sign-off's run printed
    local figures='^[a-z0-9_]+ = [-+0-9.eE]+$'
    grep -qE "$figures" "$source/run.log" || fail "$source/run.log holds no figure"
    if ! diff <(grep -E "$figures" "$source/run.log" | grep -v '^bench_cpu_') \
              <(grep -E "$figures" "$copy/run.log" | grep -v '^bench_cpu_') > "$copy/figures.diff"; then
        fail "$copy printed other figures than sign-off's run, see $copy/figures.diff"
    fi

    local seconds=0 simulated=0
    if [ $transient = yes ]; then
        seconds=$(sed -n 's/^Transient analysis time = \([0-9.eE+-]*\).*$/\1/p' "$copy/run.log")
        simulated=$(sed -n 's/^bench_cpu_simulated_us = \([0-9.eE+-]*\)$/\1/p' "$copy/run.log")
        [[ $seconds =~ ^[0-9.eE+-]+$ ]] || fail "unparsed transient time in $copy/run.log"
        [[ $simulated =~ ^[0-9.eE+-]+$ ]] || fail "unparsed simulated span in $copy/run.log"
    fi
    echo "$bench $folder $user $system $seconds $simulated" >> "$out/runs.txt"
    echo "bench-cpu: $bench $folder took $user s user and $system s system"
}

printf '%-12s %-10s %6s %6s %10s %10s %14s\n' bench netlist runs timed "CPU-s/run" "CPU-s all" "CPU-s/sim us" > "$out/table.txt"
for bench in $benches; do
    [ -d "$spec/$bench" ] || fail "no run folder of $bench in $spec"
    netlist=$(netlist_of "$bench")
    runs=$(find "$spec/$bench" -mindepth 2 -maxdepth 2 -name run.sp | wc -l)
    [ "$runs" -gt 0 ] || fail "no run folder of $bench in $spec"

    # Pick the corner's own folder, or its first samples
    judged=$(values_of "$bench" 2 | awk '{ print $1 }' | sort -u)
    for corner in $corners; do
        echo "$judged" | grep -qx "$corner" || continue
        if [ -d "$spec/$bench/$corner" ]; then
            time_run "$bench" "$corner"
            continue
        fi
        picked=$(find "$spec/$bench" -mindepth 1 -maxdepth 1 -type d -name "${corner}_sample_*" -printf '%f\n' |
            awk -F_sample_ '{ print $2, $0 }' | sort -n | awk '{ print $2 }' | sed -n "1,${samples}p")
        [ -n "$picked" ] || fail "no run folder of $bench at $corner"
        for folder in $picked; do
            time_run "$bench" "$folder"
        done
    done

    grep -q "^$bench " "$out/runs.txt" || fail "no run of $bench was timed"
    awk -v bench="$bench" -v netlist="$netlist" -v runs="$runs" '
        $1 == bench { timed++; cpu += $3 + $4; transient += $5; simulated += $6 }
        END {
            per_run = cpu / timed
            rate = simulated > 0 ? sprintf("%.2f", transient / simulated) : "no transient"
            printf "%-12s %-10s %6d %6d %10.2f %10.1f %14s\n", bench, netlist, runs, timed, per_run, per_run * runs, rate
        }' "$out/runs.txt" >> "$out/table.txt"
done

cat "$out/table.txt"
echo "bench-cpu: $(($(wc -l < "$out/runs.txt") - 1)) runs timed, table in $out/table.txt"
