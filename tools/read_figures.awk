# Figures of one ngspice log, in the order asked

BEGIN {
    count = split(figures, names, " ")
    if (count == 0) { print "read_figures: no figure asked for" > "/dev/stderr"; failed = 1; exit 2 }
    for (i = 1; i <= count; i++) wanted[names[i]] = 1
}

$2 == "=" && ($1 in wanted) {
    if (NF != 3 || $3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
        print "read_figures: unparsed figure in " FILENAME ": " $0 > "/dev/stderr"; failed = 1; exit 2
    }
    if ($1 in value) { print "read_figures: " $1 " printed twice in " FILENAME > "/dev/stderr"; failed = 1; exit 2 }
    value[$1] = $3
}

END {
    if (failed) exit 2
    line = ""
    for (i = 1; i <= count; i++) {
        if (!(names[i] in value)) { print "read_figures: no " names[i] " in " FILENAME > "/dev/stderr"; exit 2 }
        line = line (i > 1 ? " " : "") value[names[i]]
    }
    print line
}
