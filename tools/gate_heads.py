# Gate heads of the fingers of one size in a GDS

import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: gate_heads.py GDS WIDTH_UM LENGTH_UM")
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
width, length = float(sys.argv[2]), float(sys.argv[3])


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


def um(value):
    return round(value * layout.dbu, 3)


diff = region(65, 20).merged()
poly = region(66, 20).merged()
licon = region(66, 44)
mcon = region(67, 44)
met1 = region(68, 20).merged()

# Mcons over diffusion, which a dummy's gate reaches on met1
terminal_mcons = mcon & diff

# Sort each gate of the size by its heads, the licons of its poly off the diffusion
found = set()
fingers = 0
dummies = 0
for shape in poly.each():
    stripe = db.Region(shape)
    gates = [gate for gate in (diff & stripe).each()
             if um(gate.bbox().height()) == width and um(gate.bbox().width()) == length]
    if not gates:
        continue
    if len(gates) > 1:
        sys.exit(f"one poly shape crosses {len(gates)} islands of {width} um")
    gate = gates[0].bbox()
    cuts = licon.interacting(stripe).not_interacting(diff)
    above = [cut.bbox() for cut in cuts.each() if cut.bbox().bottom >= gate.top]
    below = [cut.bbox() for cut in cuts.each() if cut.bbox().top <= gate.bottom]
    heads = [side for side in (above, below) if side]
    if not heads:
        sys.exit(f"a gate of {width} um at {gate.center()} has no contact")

    # Skip a dummy, whose gate metal joins its own source and drain
    head_metal = met1.interacting(mcon.interacting(cuts))
    if not head_metal.interacting(terminal_mcons).is_empty():
        dummies += 1
        continue
    fingers += 1
    offsets = [gate.bottom - cut.top for cut in below] + [cut.bottom - gate.top for cut in above]
    counts = {len(side) for side in heads}
    found.add((len(heads), tuple(sorted(counts)), um(min(offsets)), um(max(offsets))))

if fingers == 0:
    sys.exit(f"no finger of {width} by {length} um")
if len(found) != 1:
    sys.exit(f"fingers of {width} um differ in their heads: {sorted(found)}")
heads, counts, nearest, farthest = found.pop()
if len(counts) != 1 or nearest != farthest:
    sys.exit(f"heads of the {width} um fingers differ: {counts} cuts, {nearest} to {farthest} um off")
print(f"{fingers} {heads} {counts[0]} {nearest}")
print(f"{fingers} fingers of {width} um, {dummies} dummies skipped", file=sys.stderr)
