#!/bin/bash
# Loop-gain margins with the gate resistance of the signal gates added

set -euo pipefail

runs=${GATE_RUNS:-build/signoff/iq_slice.sim.loop_gain/spec/loop_gain}
spiceinit=${GATE_SPICEINIT:-build/signoff/iq_slice.sim.loop_gain/spice/.spiceinit}
out=${GATE_OUT:-build/gate_resistance}
nets=${GATE_NETS:-in_p in_n d1_p d1_n}
ngspice=${NGSPICE:-ngspice}
tool=target/release/examples/gate_resistors

fail() {
    echo "gate-resistance: $*" >&2
    exit 1
}

[ -x "$tool" ] || fail "$tool is missing; build it with cargo build --release --example gate_resistors"
[ -f "$spiceinit" ] || fail "$spiceinit is missing; run signoff sim first"

# Copy each corner's extracted deck three ways
rm -rf "$out"
printf '%-8s %-8s %8s %10s %9s\n' variant corner pm_deg cm_pm_deg tail_ua
for corner in tt ss_hot ff_cold; do
    deck=$runs/$corner
    [ -f "$deck/run.sp" ] && [ -f "$deck/cells.spice" ] || fail "$deck has no run.sp or cells.spice; run signoff sim first"
    for variant in none one both; do
        dir=$out/$variant/$corner
        mkdir -p "$dir"
        cp "$deck/run.sp" "$dir/"
        cp "$spiceinit" "$dir/.spiceinit"
        if [ "$variant" = none ]; then
            cp "$deck/cells.spice" "$dir/"
        else
            # shellcheck disable=SC2086
            "$tool" "$variant" "$deck/cells.spice" "$dir/cells.spice" $nets > "$dir/resistors.txt"
        fi

        # Run and read the three figures
        (cd "$dir" && "$ngspice" -b run.sp > run.log 2>&1) || fail "ngspice failed in $dir"
        figure() {
            local value
            value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$dir/run.log" | tail -1)
            [ -n "$value" ] || fail "$dir/run.log has no $1"
            echo "$value"
        }
        printf '%-8s %-8s %8.2f %10.2f %9.1f\n' "$variant" "$corner" \
            "$(figure pm_deg)" "$(figure cm_pm_deg)" "$(figure tail_ua)"
    done
done
