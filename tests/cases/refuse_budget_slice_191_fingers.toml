# expect: budget.slice_fingers
# The fewest fingers any plan gives bring the slice to 192, one over this
# budget.

[budget]
amplifier_fingers = 60
slice_fingers = 191
