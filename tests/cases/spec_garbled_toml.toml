# expect: (line 

[targets]
switch_ron = "13.5ohm
