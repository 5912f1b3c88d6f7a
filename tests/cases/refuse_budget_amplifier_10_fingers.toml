# expect: budget.amplifier_fingers
# The amplifier's seven matched arrays take 14 dummy fingers on their own.

[budget]
amplifier_fingers = 10
slice_fingers = 200
