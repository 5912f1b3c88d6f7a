# if_ota with a gate resistor in series with each finger

# A schematic device of m fingers takes one resistor of the finger's value
# over m, which is the same circuit as one resistor a finger.

function multiplier(  i, value) {
    value = 1
    for (i = 7; i <= NF; i++) if ($i ~ /^m=/) { value = substr($i, 3) + 0 }
    return value
}

function add_gate(ohm,  node) {
    if (ohm <= 0) { print; return }
    node = $3 "_gate" ++count
    resistors[count] = sprintf("rgate%d %s %s %.6g", count, $3, node, ohm / multiplier())
    $3 = node
    print
    if (kind == "pair") pair++
    else if (kind == "driver") driver++
    else tail++
}

BEGIN {
    if (pair_ohm == "" || driver_ohm == "" || tail_ohm == "") { print "gate_resistance: pair_ohm, driver_ohm and tail_ohm must be given" > "/dev/stderr"; exit 2 }
}

/^\.subckt if_ota / { inside = 1 }

inside && /^\.ends/ {
    for (i = 1; i <= count; i++) print resistors[i]
    inside = 0
    print
    next
}

inside && tolower($1) ~ /^x/ && $6 == "sky130_fd_pr__pfet_01v8" && ($3 == "in_p" || $3 == "in_n") && $4 ~ /^src_/ {
    kind = "pair"
    add_gate(pair_ohm)
    next
}

inside && tolower($1) ~ /^x/ && $6 == "sky130_fd_pr__nfet_01v8" && ($3 == "d1_p" || $3 == "d1_n") && $4 == "vss" && $2 ~ /^out_/ {
    kind = "driver"
    add_gate(driver_ohm)
    next
}

inside && tolower($1) ~ /^x/ && $6 == "sky130_fd_pr__pfet_01v8" && $3 == "pbias" && $2 ~ /^src_/ {
    kind = "tail"
    add_gate(tail_ohm)
    next
}

{ print }

END {
    if (pair_ohm > 0 && pair == 0) { print "gate_resistance: no finger of the input pair found" > "/dev/stderr"; exit 2 }
    if (driver_ohm > 0 && driver == 0) { print "gate_resistance: no finger of the drivers found" > "/dev/stderr"; exit 2 }
    if (tail_ohm > 0 && tail == 0) { print "gate_resistance: no finger of the tails found" > "/dev/stderr"; exit 2 }
    printf "gate_resistance: %d pair, %d driver and %d tail gate resistors\n", pair, driver, tail > "/dev/stderr"
}
