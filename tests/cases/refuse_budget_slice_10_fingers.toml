# expect: budget.slice_fingers
# The eight switches take a finger each at least, and each amplifier's 14
# dummy fingers alone are more than the two that are left.

[budget]
amplifier_fingers = 60
slice_fingers = 10
