#!/bin/bash
# Loop-gain moves after extraction, by parasitic group

set -euo pipefail

config=${LOOP_GAIN_CONFIG:-signoff/iq_slice.toml}
out=${LOOP_GAIN_OUT:-build/loop_gain_parasitics}
corners=${LOOP_GAIN_CORNERS:-tt ss_hot ff_cold}
views=${LOOP_GAIN_VIEWS:-build/views}
ngspice=${NGSPICE:-ngspice}
python=${PYTHON_EXE:-python3}
tech=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.tech
here=$(dirname "$0")
figures="pm_deg crossover_mhz cm_pm_net_deg cm_net_crossover_mhz cm_pm_cmc_deg cm_cmc_crossover_mhz gain_1mhz_db gain_5mhz_db input_cm_v tail_ua"

fail() {
    echo "loop-gain-parasitics: $*" >&2
    exit 1
}

for file in "$config" "$views/gds/if_ota.gds" "$views/spice/if_ota.spice" "$tech" "$here/parasitic_groups.awk" "$here/gate_resistance.awk" "$here/gate_ohm.awk" "$here/gate_heads.py" "$here/read_figures.awk"; do
    [ -f "$file" ] || fail "$file is missing; run make views first"
done
command -v "$ngspice" > /dev/null || fail "$ngspice is not installed"

rm -rf "$out"
mkdir -p "$out/cells"

# Run the bench on the schematics and on the extracted cells
for netlist in schematic extracted; do
    flag=""
    [ $netlist = schematic ] && flag=--schematic
    echo "loop-gain-parasitics: signoff sim loop_gain on the $netlist cells"
    # A missed row still leaves every figure, as on a faulted copy
    if ! signoff sim "$config" loop_gain $flag -D views="$views" --out "$out/$netlist" > "$out/$netlist.out" 2>&1; then
        grep -q '^Not a sign-off\.' "$out/$netlist.out" || fail "signoff sim failed on the $netlist cells, see $out/$netlist.out"
        ! grep -E '^row ' "$out/$netlist.out" | grep -vqE '^row [a-z0-9_]+, (met|missed)' ||
            fail "signoff sim printed an unread row on the $netlist cells, see $out/$netlist.out"
        echo "loop-gain-parasitics: rows missed on the $netlist cells, see $out/$netlist.out"
    fi
    for corner in $corners; do
        for file in run.sp cells.spice run.log; do
            [ -f "$out/$netlist/spec/loop_gain/$corner/$file" ] || fail "$out/$netlist/spec/loop_gain/$corner/$file is missing"
        done
    done
done
spiceinit=$out/extracted/spice/.spiceinit
[ -f "$spiceinit" ] || fail "$spiceinit is missing"
grep -qx 'set num_threads=1' "$spiceinit" || fail "$spiceinit does not set one thread"

# Split each netlist into its cells
first=$(echo $corners | awk '{ print $1 }')
for netlist in schematic extracted; do
    awk -v dir="$out/cells" -v netlist=$netlist '
        /^\.subckt / { name = $2; file = dir "/" name "." netlist ".spice" }
        name != "" { print > file }
        /^\.ends/ { name = "" }' "$out/$netlist/spec/loop_gain/$first/cells.spice"
    for cell in if_ota if_feedback if_cmfb bb_cap; do
        [ -s "$out/cells/$cell.$netlist.spice" ] || fail "no $cell in the $netlist cells"
    done
done
grep -q '^Cw' "$out/cells/if_ota.extracted.spice" || fail "the extracted if_ota holds no wiring capacitor"
grep -q ' ad=' "$out/cells/if_ota.extracted.spice" || fail "the extracted if_ota holds no junction area"

# Measure the n-wells of the input pair, the wells whose gates are all
# fingers of xip, and take Magic's n-well area capacitance
finger=$(awk '$1 == "xip" { for (i = 1; i <= NF; i++) if ($i ~ /^w=/) { sub(/^w=/, "", $i); print $i } }' "$views/spice/if_ota.spice")
[[ $finger =~ ^[0-9.]+$ ]] || fail "no finger width of xip in $views/spice/if_ota.spice"
well_area=$("$python" - "$views/gds/if_ota.gds" "$finger" <<'EOF'
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
finger = float(sys.argv[2])
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
gates = region(65, 20) & region(66, 20)
area = 0.0
wells = 0
for well in region(64, 20).each():
    heights = {round(gate.bbox().height() * layout.dbu, 3) for gate in (gates & db.Region(well)).each()}
    if heights == {finger}:
        area += well.area() * layout.dbu ** 2
        wells += 1
if wells == 0 or wells % 2:
    sys.exit(f"found {wells} pair wells")
print(f"{wells} {area:.3f}")
EOF
) || fail "could not measure the pair's n-wells"
read -r wells total_area <<< "$well_area"
well_cap=$(awk '/^extract/ { inside = 1 } inside && $1 == "defaultareacap" && $2 == "nwell" { print $NF; exit }' "$tech")
[[ $well_cap =~ ^[0-9.]+$ ]] || fail "no n-well area capacitance in $tech"
well_ff=$(awk -v area="$total_area" -v cap="$well_cap" 'BEGIN { printf "%.4f", area / 2 * cap / 1000 }')
echo "loop-gain-parasitics: $wells pair wells, $total_area um2 in all, $well_cap aF/um2, $well_ff fF a side"
echo "$wells $total_area $well_cap $well_ff" > "$out/wells.txt"

# Groups of each cell, in the order the steps add them
ota_groups="j_d1_pair j_d1_load j_out j_src j_other w_miller w_d1_out w_d1_src w_d1_d1 w_d1 w_out_out w_out_src w_out_pbias w_out well w_src w_cmc w_rest"
cmfb_groups="j w_cmc w_rest"
cap_groups="w_mim w_substrate"
feedback_groups="w"
all_groups() {
    case $1 in
        if_ota) echo $ota_groups ;;
        if_cmfb) echo $cmfb_groups ;;
        bb_cap) echo $cap_groups ;;
        if_feedback) echo $feedback_groups ;;
    esac
}

# Write one cell: sch, ext, or the extracted devices with the groups listed
cell_text() {
    local cell=$1 form=$2
    case $form in
        sch) cat "$out/cells/$cell.schematic.spice" ;;
        gate) cat "$out/cells/$cell.gate.spice" ;;
        ext) cat "$out/cells/$cell.extracted.spice" ;;
        bare) awk -v cell=$cell -v keep="" -v well_ff="$well_ff" -f "$here/parasitic_groups.awk" "$out/cells/$cell.extracted.spice" ;;
        *) awk -v cell=$cell -v keep="$form" -v well_ff="$well_ff" -f "$here/parasitic_groups.awk" "$out/cells/$cell.extracted.spice" ;;
    esac
}

# Run one variant at one corner and keep its figures
run_variant() {
    local set=$1 name=$2 corner=$3 ota=$4 feedback=$5 cmfb=$6 cap=$7
    local dir=$out/runs/$corner/$set/$name
    mkdir -p "$dir"
    cp "$out/extracted/spec/loop_gain/$corner/run.sp" "$dir/run.sp"
    cp "$spiceinit" "$dir/.spiceinit"
    {
        echo "* loop_gain cells: if_ota $ota, if_feedback $feedback, if_cmfb $cmfb, bb_cap $cap"
        cell_text if_ota "$ota" || exit 1
        cell_text if_feedback "$feedback" || exit 1
        cell_text if_cmfb "$cmfb" || exit 1
        cell_text bb_cap "$cap" || exit 1
    } > "$dir/cells.spice" || fail "could not write the cells of $dir"
    (cd "$dir" && "$ngspice" -b run.sp > run.log 2>&1) || fail "ngspice failed in $dir, see $dir/run.log"
    local values
    values=$(awk -v figures="$figures" -f "$here/read_figures.awk" "$dir/run.log") || fail "could not read the figures of $dir"
    echo "$set $name $corner $values" >> "$out/figures.txt"
}

# Hold a variant to sign-off's own run of the same cells
same_as_signoff() {
    local set=$1 name=$2 corner=$3 netlist=$4 ours theirs
    ours=$(awk -v figures="$figures" -f "$here/read_figures.awk" "$out/runs/$corner/$set/$name/run.log") || fail "could not read the figures of $name at $corner"
    theirs=$(awk -v figures="$figures" -f "$here/read_figures.awk" "$out/$netlist/spec/loop_gain/$corner/run.log") || fail "could not read sign-off's $netlist run at $corner"
    [ "$ours" = "$theirs" ] || fail "$name at $corner reads $ours against $theirs in sign-off's $netlist run ($figures)"
    echo "loop-gain-parasitics: $name at $corner prints the figures of sign-off's $netlist run"
}

echo "set step corner $figures" > "$out/figures.txt"
for corner in $corners; do
    # Add one group after another, from the schematics to the extracted cells
    ota=sch feedback=sch cmfb=sch cap=sch
    run_variant steps schematic "$corner" $ota $feedback $cmfb $cap
    same_as_signoff steps schematic "$corner" schematic
    cap=""
    for group in $cap_groups; do
        cap=${cap:+$cap,}$group
        run_variant steps "bb_cap:$group" "$corner" $ota $feedback $cmfb $cap
    done
    feedback=ext
    run_variant steps "if_feedback:w" "$corner" $ota $feedback $cmfb $cap
    cmfb=""
    for group in $cmfb_groups; do
        cmfb=${cmfb:+$cmfb,}$group
        run_variant steps "if_cmfb:$group" "$corner" $ota $feedback $cmfb $cap
    done
    ota=bare
    run_variant steps "if_ota:devices" "$corner" $ota $feedback $cmfb $cap
    ota=""
    for group in $ota_groups; do
        ota=${ota:+$ota,}$group
        run_variant steps "if_ota:$group" "$corner" $ota $feedback $cmfb $cap
    done
    same_as_signoff steps "if_ota:${ota_groups##* }" "$corner" extracted
    run_variant steps extracted "$corner" ext ext ext ext
    same_as_signoff steps extracted "$corner" extracted
    echo "loop-gain-parasitics: $corner steps done"

    # Extract one cell alone, the others as schematics
    run_variant alone if_ota "$corner" ext sch sch sch
    run_variant alone if_feedback "$corner" sch ext sch sch
    run_variant alone if_cmfb "$corner" sch sch ext sch
    run_variant alone bb_cap "$corner" sch sch sch ext
    echo "loop-gain-parasitics: $corner cells alone done"

    # Take one group away from the extracted cells
    for cell in if_ota if_cmfb bb_cap if_feedback; do
        for group in $(all_groups $cell); do
            rest=$(all_groups $cell | tr ' ' '\n' | { grep -vx "$group" || true; } | paste -sd, -)
            form=${rest:-bare}
            [ $cell = if_feedback ] && form=sch
            case $cell in
                if_ota) run_variant removed "$cell:$group" "$corner" "$form" ext ext ext ;;
                if_feedback) run_variant removed "$cell:$group" "$corner" ext "$form" ext ext ;;
                if_cmfb) run_variant removed "$cell:$group" "$corner" ext ext "$form" ext ;;
                bb_cap) run_variant removed "$cell:$group" "$corner" ext ext ext "$form" ;;
            esac
        done
    done
    run_variant removed "if_ota:devices" "$corner" sch ext ext ext
    echo "loop-gain-parasitics: $corner removals done"
done

# Count the heads of every signal and tail gate in the GDS, and take the
# poly and contact resistance of Magic's technology file
poly_sheet=$(awk '/^extract/ { inside = 1 } inside && $1 == "resist" && $2 == "(allpolynonres)/active" { print $3 / 1000; exit }' "$tech")
poly_contact=$(awk '/^extract/ { inside = 1 } inside && $1 == "contact" && $2 == "pc,xpc" { print $3 / 1000; exit }' "$tech")
[[ $poly_sheet =~ ^[0-9.]+$ ]] || fail "no poly sheet resistance in $tech"
[[ $poly_contact =~ ^[0-9.]+$ ]] || fail "no poly contact resistance in $tech"
size_of() {
    awk -v device=$1 '$1 == device { for (i = 1; i <= NF; i++) if ($i ~ /^[wl]=/) printf "%s ", substr($i, 3) }' "$views/spice/if_ota.spice"
}
echo "kind width_um length_um fingers heads cuts offset_um ohm" > "$out/gate.txt"
for kind in pair driver tail; do
    case $kind in
        pair) device=xip ;;
        driver) device=xdp ;;
        tail) device=xtp ;;
    esac
    read -r width length <<< "$(size_of $device)"
    [[ $width =~ ^[0-9.]+$ && $length =~ ^[0-9.]+$ ]] || fail "no size of $device in $views/spice/if_ota.spice"
    heads=$("$python" "$here/gate_heads.py" "$views/gds/if_ota.gds" "$width" "$length") ||
        fail "could not count the gate heads of the $width um fingers"
    read -r fingers count cuts offset <<< "$heads"
    ohm=$(awk -v sheet=$poly_sheet -v contact=$poly_contact -v width=$width -v finger_length=$length \
        -v heads=$count -v cuts=$cuts -v offset=$offset -f "$here/gate_ohm.awk") ||
        fail "could not estimate the $kind gate resistance"
    echo "$kind $width $length $fingers $count $cuts $offset $ohm" >> "$out/gate.txt"
    eval "${kind}_ohm=$ohm"
    echo "loop-gain-parasitics: $kind finger $width/$length um, $fingers fingers with $count heads of $cuts contacts, $ohm ohm"
done
echo "loop-gain-parasitics: poly $poly_sheet ohm/sq, contact $poly_contact ohm"

# Put the gate resistors into the schematic and the extracted if_ota
gate_sets="pair driver tail all"
for netlist in schematic extracted; do
    for resistors in $gate_sets; do
        pair_value=0 driver_value=0 tail_value=0
        case $resistors in
            pair) pair_value=$pair_ohm ;;
            driver) driver_value=$driver_ohm ;;
            tail) tail_value=$tail_ohm ;;
            all) pair_value=$pair_ohm driver_value=$driver_ohm tail_value=$tail_ohm ;;
        esac
        awk -v pair_ohm=$pair_value -v driver_ohm=$driver_value -v tail_ohm=$tail_value -f "$here/gate_resistance.awk" \
            "$out/cells/if_ota.$netlist.spice" > "$out/cells/if_ota.$netlist.gate_$resistors.spice" ||
            fail "could not add gate resistors to the $netlist if_ota"
    done
done
for corner in $corners; do
    for resistors in $gate_sets; do
        cp "$out/cells/if_ota.schematic.gate_$resistors.spice" "$out/cells/if_ota.gate.spice"
        run_variant gate "schematic:$resistors" "$corner" gate sch sch sch
        cp "$out/cells/if_ota.extracted.gate_$resistors.spice" "$out/cells/if_ota.gate.spice"
        run_variant gate "extracted:$resistors" "$corner" gate ext ext ext
    done
    echo "loop-gain-parasitics: $corner gate resistance done"
done

# Read the pair's gate capacitance and gm at the operating point of the
# schematic, for the hand check of the gate resistance
echo "corner pair_cgg_f pair_gm_s pair_tau_s" > "$out/pair.txt"
for corner in $corners; do
    dir=$out/runs/$corner/probe
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$out/schematic/spec/loop_gain/$corner/cells.spice" "$dir/cells.spice"
    grep -qx 'op' "$out/schematic/spec/loop_gain/$corner/run.sp" || fail "no op line in the schematic deck at $corner"
    awk '{ print } $0 == "op" {
        print "let pair_cgg = @m.xota.xip.msky130_fd_pr__pfet_01v8[cgg]"
        print "let pair_gm = @m.xota.xip.msky130_fd_pr__pfet_01v8[gm]"
        print "echo \"pair_cgg_f = $&pair_cgg\""
        print "echo \"pair_gm_s = $&pair_gm\""
        print "quit"
    }' "$out/schematic/spec/loop_gain/$corner/run.sp" > "$dir/run.sp"
    (cd "$dir" && "$ngspice" -b run.sp > run.log 2>&1) || fail "ngspice failed in $dir, see $dir/run.log"
    values=$(awk -v figures="pair_cgg_f pair_gm_s" -f "$here/read_figures.awk" "$dir/run.log") || fail "could not read the pair's figures at $corner"
    read -r cgg gm <<< "$values"
    tau=$(awk -v cgg="$cgg" -v ohm="$pair_ohm" -v fingers="$(awk '$1 == "xip" { for (i = 1; i <= NF; i++) if ($i ~ /^m=/) print substr($i, 3) }' "$out/cells/if_ota.schematic.spice")" \
        'BEGIN { if (fingers < 1) exit 1; printf "%.4g", ohm / fingers * cgg }') || fail "no finger count of xip in the schematic"
    echo "$corner $cgg $gm $tau" >> "$out/pair.txt"
    echo "loop-gain-parasitics: at $corner the pair side has cgg $cgg F and gm $gm S, gate time constant $tau s"
done

# Tabulate each set against the schematics, the extracted cells or the step before
table() {
    awk -v set=$1 '
        NR == 1 { next }
        $1 == "steps" && ($2 == "schematic" || $2 == "extracted") { for (i = 4; i <= NF; i++) base[$2, $3, i] = $i }
        $1 == set { rows[++n] = $0 }
        END {
            printf "%-22s %-8s %7s %6s %7s %6s %7s %6s %7s %6s %7s %6s\n", set, "corner", "pm", "d", "xover", "d", "cm_net", "d", "cm_cmc", "d", "g5", "d"
            for (r = 1; r <= n; r++) {
                split(rows[r], f, " ")
                corner = f[3]
                if (set == "steps") reference = "previous"
                else if (set == "alone") reference = "schematic"
                else if (set == "removed") reference = "extracted"
                else { reference = f[2]; sub(/:.*/, "", reference) }
                for (i = 4; i <= 13; i++) {
                    if (reference == "previous") { delta[i] = (corner in seen) ? f[i] - last[corner, i] : 0; last[corner, i] = f[i] }
                    else delta[i] = f[i] - base[reference, corner, i]
                }
                seen[corner] = 1
                printf "%-22s %-8s %7.2f %+6.2f %7.2f %+6.2f %7.2f %+6.2f %7.2f %+6.2f %7.2f %+6.2f\n", f[2], corner, f[4], delta[4], f[5], delta[5], f[6], delta[6], f[8], delta[8], f[11], delta[11]
            }
        }' "$out/figures.txt"
}
{
    table steps
    echo
    table alone
    echo
    table removed
    echo
    table gate
} > "$out/table.txt"
cat "$out/table.txt"
echo "loop-gain-parasitics: $(($(wc -l < "$out/figures.txt") - 1)) runs, figures in $out/figures.txt, tables in $out/table.txt"
