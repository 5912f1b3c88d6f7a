# Gate resistance of one finger from its heads
#
# The distributed poly reads a third of its end-to-end value from one
# head and a twelfth from two. Each head adds its contacts and the poly
# between them and the diffusion, and two heads act in parallel.

function number(name, value) {
    if (value !~ /^[0-9]+(\.[0-9]+)?$/) {
        print "gate_ohm: " name " is not a number: \"" value "\"" > "/dev/stderr"
        exit 2
    }
    return value + 0
}

BEGIN {
    sheet = number("sheet", sheet)
    contact = number("contact", contact)
    width = number("width", width)
    finger_length = number("finger_length", finger_length)
    cuts = number("cuts", cuts)
    offset = number("offset", offset)
    heads = number("heads", heads)
    if (sheet == 0 || width == 0 || finger_length == 0 || cuts < 1 || (heads != 1 && heads != 2)) {
        print "gate_ohm: a zero size, no cut, or a head count other than 1 or 2" > "/dev/stderr"
        exit 2
    }
    stripe = sheet * width / finger_length
    head = contact / cuts + sheet * offset / finger_length
    printf "%.1f\n", stripe / (3 * heads * heads) + head / heads
}
