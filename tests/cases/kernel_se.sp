* kernel_se: ideal-switch SE kernel, |H_-1| at a list of IF offsets

* The caller gives rs, ron, duty, c, flo, fstep and ntones after the title.
* Tone k sits at IF (k - 1/2) fstep, and fstep must divide flo/2, so every
* window of 2/fstep holds whole LO periods and no tone lands on a multiple of
* the LO, where an alias would fall on the same bin.
.param fif={fstep/2}
.param amp=10m
.param tlo={1/flo}
.param tedge=1p
.param window={2/fstep}
.param settle={20*((rs + ron)*c/duty + tlo)}
.csparam fstep={fstep}
.csparam ntones={ntones}
.csparam amp={amp}
.csparam tstep={window/20000}
.csparam tstart={settle}
.csparam tstop={settle + window}

* Source at LO + IF through rs
vin in 0 sin(0 {amp} {flo + fif})
rs in sw {rs}

* One switch onto the capacitor
s0 sw out lo_0 0 closed
cout out 0 {c}
.model closed sw vt=0.5 vh=0 ron={ron} roff=1e12

* The switch is on for duty * tlo between the 50 % points of its 1 ps edges
vlo0 lo_0 0 pulse(0 1 0 {tedge} {tedge} {duty*tlo - tedge} {tlo})

.control
set num_threads=1
let k = 1
while k <= ntones
  let fif = (k - 0.5) * fstep
  alterparam fif = $&fif
  reset
  tran $&tstep $&tstop $&tstart

  * Take the IF component over whole periods
  linearize v(out)
  let wt = 2 * pi * fif * time
  let re = 2 * mean(v(out) * cos(wt))
  let im = 2 * mean(v(out) * sin(wt))
  let gain = sqrt(re^2 + im^2) / amp
  echo "if_$&k = $&fif"
  echo "gain_$&k = $&gain"
  destroy
  let k = k + 1
end
.endc
.end
