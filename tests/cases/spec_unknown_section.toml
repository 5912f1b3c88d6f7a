# expect: extra: unknown field `extra`

[extra]
colour = "red"
