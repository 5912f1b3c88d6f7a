* if_cmfb stand-in for the loop_gain bench, the output mean through a sense pole into a transconductance with values cmfb_* from the test

.subckt if_cmfb out_p out_n vcm cmc ibias_cm vdd vss

* Sense
bsense sense vss v = (v(out_p) + v(out_n)) / 2 - v(vcm)
rsense sense filtered 1k
csense filtered vss {cmfb_sense_c}

* Error amplifier output
bout vss cmc i = cmfb_gm * v(filtered)
rout cmc vss {cmfb_r}
cout cmc vss {cmfb_c}
.ends
