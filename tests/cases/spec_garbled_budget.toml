# expect: budget.amplifier_fingers: invalid type: string "sixty"

[budget]
amplifier_fingers = "sixty"
slice_fingers = 200
