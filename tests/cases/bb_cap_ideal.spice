* bb_cap stand-in, an ideal 30 pF capacitor

.subckt bb_cap top bot
c top bot 30p
.ends
