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
xdp out_p d1_p vss vss sky130_fd_pr__nfet_01v8 w=37.75 l=0.5 mult=2 m=2
.ends if_ota
EOF
gate() {
    awk -v pair_ohm="$1" -v driver_ohm="$2" -v tail_ohm="$3" -f "$here/gate_resistance.awk" "$4" 2> /dev/null
}
schematic_gates() {
    local text
    text=$(gate 564.6 396.2 0 "$work/schematic.spice")
    grep -q '^xip d1_p in_p_gate1 src_p ' <<< "$text" &&
        grep -q '^rgate1 in_p in_p_gate1 282.3$' <<< "$text" &&
        grep -q '^rgate2 in_n in_n_gate2 282.3$' <<< "$text" &&
        grep -q '^rgate3 d1_p d1_p_gate3 198.1$' <<< "$text" &&
        grep -q '^xtp src_p pbias vdd ' <<< "$text" &&
        [ "$(grep -c '^rgate' <<< "$text")" = 3 ]
}
check "a schematic device of two fingers takes half the finger's resistance" schematic_gates
extracted_gates() {
    local text
    text=$(gate 564.6 396.2 613.1 "$work/ota.spice")
    grep -q '^rgate1 in_p in_p_gate1 564.6$' <<< "$text" &&
        grep -q '^rgate2 d1_p d1_p_gate2 396.2$' <<< "$text" &&
        grep -q '^rgate3 pbias pbias_gate3 613.1$' <<< "$text" &&
        grep -q '^X2 out_p d1_p_gate2 vss vss ' <<< "$text" &&
        [ "$(grep -c '^rgate' <<< "$text")" = 3 ]
}
check "an extracted finger takes the finger's resistance" extracted_gates
grep -v '^xi[pn] ' "$work/schematic.spice" > "$work/no_pair.spice"
check "a cell without the pair fails" fails gate 564.6 0 0 "$work/no_pair.spice"
grep -v '^xdp ' "$work/schematic.spice" > "$work/no_driver.spice"
check "a cell without the drivers fails" fails gate 0 396.2 0 "$work/no_driver.spice"
check "no resistance given fails" fails awk -f "$here/gate_resistance.awk" "$work/schematic.spice"
check "no driver resistance given fails" \
    fails awk -v pair_ohm=1 -v tail_ohm=1 -f "$here/gate_resistance.awk" "$work/schematic.spice"

# Estimate one finger from its heads, against the closed form:
# 48.2 x 59.02 / 0.5 / 12 + (152 + 48.2 x 0.3 / 0.5) / 2 = 564.6 ohm from two
# heads, and 48.2 x 59.02 / 0.5 / 3 + 152 + 48.2 x 0.3 / 0.5 = 2077.4 ohm from one
gate_ohm() {
    awk -v sheet=48.2 -v contact=152 -v width=59.02 -v finger_length=0.5 -v cuts=1 -v offset=0.3 \
        -v heads="$1" -f "$here/gate_ohm.awk" 2> /dev/null
}
check "a finger fed from both ends matches the closed form" test "$(gate_ohm 2)" = 564.6
check "a finger fed from one end matches the closed form" test "$(gate_ohm 1)" = 2077.4
check "three heads fail" fails gate_ohm 3
check "no head count fails" fails gate_ohm ""
check "a garbled width fails" \
    fails awk -v sheet=48.2 -v contact=152 -v width=5x -v finger_length=0.5 -v heads=2 -v cuts=1 \
    -v offset=0.3 -f "$here/gate_ohm.awk"

# Draw two fingers fed from both ends beside a dummy whose gate joins its
# drain, and a finger fed from both ends beside one fed from one end
"${PYTHON_EXE:-python3}" - "$work" <<'EOF'
import sys

import klayout.db as db


def finger(top, layout, x, heads, dummy):
    def add(layer, datatype, x0, y0, x1, y1):
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))

    add(65, 20, x, 0, x + 1500, 10000)
    add(66, 20, x + 500, -640, x + 1000, 10640)
    for y in [-470, 10300][:heads]:
        add(66, 44, x + 665, y, x + 835, y + 170)
        add(67, 44, x + 665, y, x + 835, y + 170)
        add(68, 20, x + 600, y - 60, x + 900, y + 230)
    if dummy:
        add(67, 44, x + 165, 5000, x + 335, 5170)
        add(68, 20, x + 100, -530, x + 900, 5230)


for name, fingers in [("good", [(0, 2, False), (3000, 2, False), (6000, 1, True)]),
                      ("mixed", [(0, 2, False), (3000, 1, False)])]:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for x, heads, dummy in fingers:
        finger(top, layout, x, heads, dummy)
    layout.write(f"{sys.argv[1]}/{name}.gds")
EOF
heads() {
    "${PYTHON_EXE:-python3}" "$here/gate_heads.py" "$@" 2> /dev/null
}
check "two fingers fed from both ends are counted and the dummy skipped" \
    test "$(heads "$work/good.gds" 10 0.5)" = "2 2 1 0.3"
check "fingers with different heads fail" fails heads "$work/mixed.gds" 10 0.5
check "a size with no finger fails" fails heads "$work/good.gds" 12 0.5
check "a missing GDS fails" fails heads "$work/none.gds" 10 0.5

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
