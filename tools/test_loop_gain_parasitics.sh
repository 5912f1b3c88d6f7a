#!/bin/bash
# Tests of the loop-gain attribution tool

set -uo pipefail

here=$(dirname "$0")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    local name=$1
    shift
    if "$@"; then
        echo "test-loop-gain-parasitics: $name ... ok"
    else
        echo "test-loop-gain-parasitics: $name ... FAILED"
        failures=$((failures + 1))
    fi
}

fails() {
    ! "$@" > /dev/null 2>&1
}

passes() {
    "$@" > /dev/null 2>&1
}

# Write a small extracted if_ota
cat > "$work/ota.spice" <<'EOF'
.subckt if_ota in_p in_n src_p src_n out_p out_n cmc ibias ibias_cm vdd vss
X1 d1_p in_p src_p src_p sky130_fd_pr__pfet_01v8 ad=17.4 pd=118.6 as=17.4 ps=118.6 w=59.02 l=0.5
X2 out_p d1_p vss vss sky130_fd_pr__nfet_01v8 ad=11.1 pd=76.1 as=11.1 ps=76.1 w=37.75 l=0.5
X3 src_p pbias vdd vdd sky130_fd_pr__pfet_01v8 ad=18.6 pd=126.6 as=18.6 ps=126.6 w=63 l=0.5
X4 zp out_p sky130_fd_pr__cap_mim_m3_1 l=12 w=12
Cw0 out_p zp 1.4e-14
Cw1 d1_p out_n 1.5e-14
Cw2 d1_p src_p 2.8e-14
Cw3 src_p vss 7e-14
Cw4 out_p vss 3.1e-14
Cw5 in_n in_p 1.08e-14
Cw6 out_p pbias 4.5e-15
.ends if_ota
EOF
all="j_d1_pair j_d1_load j_out j_src j_other w_miller w_d1_out w_d1_src w_d1_d1 w_d1 w_out_out w_out_src w_out_pbias w_out well w_src w_cmc w_rest"
groups() {
    awk -v cell=if_ota -v keep="$1" -v well_ff="${2:-61.22}" -f "$here/parasitic_groups.awk" "$work/ota.spice"
}

# Every group kept gives the cell back
check "every group kept gives the extracted cell" \
    diff <(groups "$(echo $all | tr ' ' ,)") "$work/ota.spice"

# No group kept leaves the devices alone
bare() {
    local text
    text=$(groups "")
    ! grep -q '^Cw' <<< "$text" &&
        [ "$(grep -c 'ad=0 pd=0 as=0 ps=0' <<< "$text")" = 3 ] &&
        [ "$(grep -c '^X' <<< "$text")" = 4 ]
}
check "no group kept leaves bare devices" bare

# Split the pair's source capacitance into well and wiring
well_split() {
    [ "$(groups well | grep '^Cw3 ')" = "Cw3 src_p vss 6.122e-14" ] &&
        [ "$(groups w_src | grep '^Cw3 ')" = "Cw3 src_p vss 8.78e-15" ] &&
        [ "$(groups well | grep -c '^Cw')" = 1 ]
}
check "well and source wiring split one capacitor" well_split

# Keep one junction group only
junctions() {
    local text
    text=$(groups j_d1_pair)
    grep -q '^X1 d1_p .* ad=17.4 pd=118.6 as=0 ps=0 ' <<< "$text" &&
        grep -q '^X2 out_p .* ad=0 pd=0 as=0 ps=0 ' <<< "$text"
}
check "the pair's drain junction kept alone" junctions

# Put the d1 to output coupling in its own group
coupling() {
    [ "$(groups w_d1_out | grep '^Cw')" = "Cw1 d1_p out_n 1.5e-14" ]
}
check "d1 to output coupling in its own group" coupling
bias_coupling() {
    [ "$(groups w_out_pbias | grep '^Cw')" = "Cw6 out_p pbias 4.5e-15" ] &&
        ! groups w_out | grep -q '^Cw6 '
}
check "output to pbias coupling in its own group" bias_coupling

# Refuse a well larger than the capacitor that holds it
check "a well above the source capacitance fails" fails groups well 70.01
check "a well just below the source capacitance passes" passes groups well 69.99

# Refuse garbled wiring lines
sed 's/^Cw4 out_p vss 3.1e-14$/Cw4 out_p vss/' "$work/ota.spice" > "$work/short.spice"
sed 's/^Cw4 out_p vss 3.1e-14$/Cw4 out_p vss 3.1x-14/' "$work/ota.spice" > "$work/garbled.spice"
check "a wiring line without a value fails" \
    fails awk -v cell=if_ota -v keep=well -v well_ff=1 -f "$here/parasitic_groups.awk" "$work/short.spice"
check "a wiring line with a garbled value fails" \
    fails awk -v cell=if_ota -v keep=well -v well_ff=1 -f "$here/parasitic_groups.awk" "$work/garbled.spice"
check "no cell named fails" \
    fails awk -v keep=well -f "$here/parasitic_groups.awk" "$work/ota.spice"

# Add gate resistors to a schematic and to an extracted cell
cat > "$work/schematic.spice" <<'EOF'
.subckt if_ota in_p in_n src_p src_n out_p out_n cmc ibias ibias_cm vdd vss
xtp src_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=0.5 mult=2 m=2
xip d1_p in_p src_p src_p sky130_fd_pr__pfet_01v8 w=59.02 l=0.5 mult=2 m=2
xin d1_n in_n src_n src_n sky130_fd_pr__pfet_01v8 w=59.02 l=0.5 mult=2 m=2
.ends if_ota
EOF
gate() {
    awk -v pair_ohm="$1" -v tail_ohm="$2" -f "$here/gate_resistance.awk" "$3" 2> /dev/null
}
schematic_gates() {
    local text
    text=$(gate 2048.5 0 "$work/schematic.spice")
    grep -q '^xip d1_p in_p_gate1 src_p ' <<< "$text" &&
        grep -q '^rgate1 in_p in_p_gate1 1024.25$' <<< "$text" &&
        grep -q '^rgate2 in_n in_n_gate2 1024.25$' <<< "$text" &&
        grep -q '^xtp src_p pbias vdd ' <<< "$text"
}
check "a schematic pair of two fingers takes half the finger's resistance" schematic_gates
extracted_gates() {
    local text
    text=$(gate 2048.5 2176.4 "$work/ota.spice")
    grep -q '^rgate1 in_p in_p_gate1 2048.5$' <<< "$text" &&
        grep -q '^rgate2 pbias pbias_gate2 2176.4$' <<< "$text" &&
        [ "$(grep -c '^rgate' <<< "$text")" = 2 ]
}
check "an extracted finger takes the finger's resistance" extracted_gates
grep -v '^xi[pn] ' "$work/schematic.spice" > "$work/no_pair.spice"
check "a cell without the pair fails" fails gate 2048.5 0 "$work/no_pair.spice"
check "no resistance given fails" fails awk -f "$here/gate_resistance.awk" "$work/schematic.spice"

# Read figures once each, in the order asked
printf 'pm_deg = 81.12\ncrossover_mhz = 7.5e+01\nnote = 3\n' > "$work/run.log"
read_figures() {
    awk -v figures="$1" -f "$here/read_figures.awk" "$2" 2> /dev/null
}
check "figures are read in the order asked" \
    test "$(read_figures 'crossover_mhz pm_deg' "$work/run.log")" = "7.5e+01 81.12"
check "a missing figure fails" fails read_figures 'pm_deg cm_pm_deg' "$work/run.log"
printf 'pm_deg = 81.12\npm_deg = 80\n' > "$work/twice.log"
check "a figure printed twice fails" fails read_figures pm_deg "$work/twice.log"
printf 'pm_deg = nan\n' > "$work/nan.log"
check "an unparsed figure fails" fails read_figures pm_deg "$work/nan.log"
check "a missing log fails" fails read_figures pm_deg "$work/none.log"

# Refuse to start without the views
check "missing views fail" \
    fails env LOOP_GAIN_VIEWS="$work/none" LOOP_GAIN_OUT="$work/out" "$here/loop_gain_parasitics.sh"

if [ $failures -gt 0 ]; then
    echo "test-loop-gain-parasitics: $failures failed"
    exit 1
fi
echo "test-loop-gain-parasitics: every case passed"
