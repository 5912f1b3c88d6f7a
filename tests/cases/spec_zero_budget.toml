# expect: budget: a budget of no fingers

[budget]
amplifier_fingers = 0
slice_fingers = 200
