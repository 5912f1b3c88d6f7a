# Extracted cell with only the kept parasitic groups

function net_class(net) {
    if (net ~ /^d1_/) return "d1"
    if (net ~ /^out_/) return "out"
    if (net ~ /^src_/) return "src"
    return "other"
}

function wiring_group(a, b) {
    if (cell == "if_ota") {
        if (a ~ /^z[pn]$/ || b ~ /^z[pn]$/) return "w_miller"
        if (a ~ /^d1_/ || b ~ /^d1_/) {
            other = (a ~ /^d1_/) ? b : a
            if (other ~ /^out_/) return "w_d1_out"
            if (other ~ /^src_/) return "w_d1_src"
            if (other ~ /^d1_/) return "w_d1_d1"
            return "w_d1"
        }
        if (a ~ /^out_/ || b ~ /^out_/) {
            other = (a ~ /^out_/) ? b : a
            if (other ~ /^out_/) return "w_out_out"
            if (other ~ /^src_/) return "w_out_src"
            if (other == "pbias") return "w_out_pbias"
            return "w_out"
        }
        if (a ~ /^src_/ || b ~ /^src_/) return "w_src"
        if (a == "cmc" || b == "cmc") return "w_cmc"
        return "w_rest"
    }
    if (cell == "if_cmfb") {
        if (a == "cmc" || b == "cmc") return "w_cmc"
        return "w_rest"
    }
    if (cell == "bb_cap") {
        if ((a == "top" && b == "bot") || (a == "bot" && b == "top")) return "w_mim"
        return "w_substrate"
    }
    return "w"
}

function junction_group(net, model) {
    if (cell != "if_ota") return "j"
    if (net ~ /^d1_/) return model ~ /pfet/ ? "j_d1_pair" : "j_d1_load"
    return "j_" net_class(net)
}

BEGIN {
    count = split(keep, kept_list, ",")
    for (i = 1; i <= count; i++) if (kept_list[i] != "") kept[kept_list[i]] = 1
    if (cell == "") { print "parasitic_groups: no cell given" > "/dev/stderr"; exit 2 }
    if (well_ff == "") well_ff = 0
}

# Split the source-to-vss capacitor of if_ota into its n-well (well_ff,
# in fF) and its wiring, because Magic reports both as one capacitor
/^Cw[0-9]+ / {
    if (NF != 4 || $4 !~ /^[0-9.eE+-]+$/) { print "parasitic_groups: unparsed line: " $0 > "/dev/stderr"; failed = 1; exit 2 }
    group = wiring_group($2, $3)
    value = $4 + 0
    if (cell == "if_ota" && group == "w_src" && (($2 ~ /^src_/ && $3 == "vss") || ($3 ~ /^src_/ && $2 == "vss"))) {
        well = well_ff * 1e-15
        if (value < well) { print "parasitic_groups: " $0 " is less than the well's " well_ff " fF" > "/dev/stderr"; failed = 1; exit 2 }
        value = ("well" in kept ? well : 0) + (group in kept ? value - well : 0)
    } else if (!(group in kept)) {
        value = 0
    }
    if (value > 0) printf "%s %s %s %.6g\n", $1, $2, $3, value
    next
}

# Zero the junctions of every group not kept
/^X/ && / ad=/ {
    for (i = 7; i <= NF; i++) {
        split($i, pair, "=")
        if (pair[1] == "ad" || pair[1] == "pd") net = $2
        else if (pair[1] == "as" || pair[1] == "ps") net = $4
        else continue
        if (!(junction_group(net, $6) in kept)) $i = pair[1] "=0"
    }
    print
    next
}

{ print }

END { if (failed) exit 2 }
