ldo_ctrl logic testbench
.include ../../spice/ldo.sp

* Supply
vsup vdd 0 {vdd}

* Inputs, 20 ns a vector, 1 ns edges, the last two held 1 us for the idle current
vcode0 code0_drive 0 pwl(0n 0 20n 0 21n {vdd} 40n {vdd} 41n 0 60n 0 61n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 120n {vdd} 121n 0 140n 0 141n {vdd} 160n {vdd} 161n 0 180n 0 181n {vdd} 200n {vdd} 201n 0 220n 0 221n {vdd} 240n {vdd} 241n 0 260n 0 261n {vdd} 280n {vdd} 281n 0 300n 0 301n {vdd} 340n {vdd} 341n 0 380n 0 381n {vdd})
vcode1 code1_drive 0 pwl(0n 0 40n 0 41n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 160n {vdd} 161n 0 200n 0 201n {vdd} 240n {vdd} 241n 0 280n 0 281n {vdd} 340n {vdd} 341n 0 360n 0 361n {vdd} 380n {vdd} 381n 0)
vcode2 code2_drive 0 pwl(0n 0 80n 0 81n {vdd} 160n {vdd} 161n 0 240n 0 241n {vdd} 340n {vdd} 341n 0 380n 0 381n {vdd})
vcode3 code3_drive 0 pwl(0n 0 160n 0 161n {vdd} 340n {vdd} 341n 0 360n 0 361n {vdd} 380n {vdd} 381n 0)
ven en_drive 0 pwl(0n {vdd} 320n {vdd} 321n 0 380n 0 381n {vdd} 460n {vdd} 461n 0 1460n 0 1461n {vdd})
vbias_ok bias_ok_drive 0 pwl(0n {vdd} 360n {vdd} 361n 0 400n 0 401n {vdd} 420n {vdd} 421n 0 440n 0 441n {vdd})
vvref_ok vref_ok_drive 0 pwl(0n {vdd} 360n {vdd} 361n 0 420n 0 421n {vdd})

* Input source impedance
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k
ren en_drive en 1k
rbias_ok bias_ok_drive bias_ok 1k
rvref_ok vref_ok_drive vref_ok 1k

xdut vdd 0 code0 code1 code2 code3 en bias_ok vref_ok
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en_core en_core_b release ldo_ctrl

* Loads
* 5 fF for one transmission-gate device and its wire
xcsel0 sel0 0 cparasitic c=5f
xcsel1 sel1 0 cparasitic c=5f
xcsel2 sel2 0 cparasitic c=5f
xcsel3 sel3 0 cparasitic c=5f
xcsel4 sel4 0 cparasitic c=5f
xcsel5 sel5 0 cparasitic c=5f
xcsel6 sel6 0 cparasitic c=5f
xcsel7 sel7 0 cparasitic c=5f
xcsel8 sel8 0 cparasitic c=5f
xcsel9 sel9 0 cparasitic c=5f
xcsel10 sel10 0 cparasitic c=5f
xcsel11 sel11 0 cparasitic c=5f
xcsel12 sel12 0 cparasitic c=5f
xcsel13 sel13 0 cparasitic c=5f
xcsel14 sel14 0 cparasitic c=5f
xcsel15 sel15 0 cparasitic c=5f
xcselb0 selb0 0 cparasitic c=5f
xcselb1 selb1 0 cparasitic c=5f
xcselb2 selb2 0 cparasitic c=5f
xcselb3 selb3 0 cparasitic c=5f
xcselb4 selb4 0 cparasitic c=5f
xcselb5 selb5 0 cparasitic c=5f
xcselb6 selb6 0 cparasitic c=5f
xcselb7 selb7 0 cparasitic c=5f
xcselb8 selb8 0 cparasitic c=5f
xcselb9 selb9 0 cparasitic c=5f
xcselb10 selb10 0 cparasitic c=5f
xcselb11 selb11 0 cparasitic c=5f
xcselb12 selb12 0 cparasitic c=5f
xcselb13 selb13 0 cparasitic c=5f
xcselb14 selb14 0 cparasitic c=5f
xcselb15 selb15 0 cparasitic c=5f
* 20 fF for the enable gates across the core and the divider
xcen_core en_core 0 cparasitic c=20f
xcen_core_b en_core_b 0 cparasitic c=20f
* 10 fF for the two clamp gates
xcrelease release 0 cparasitic c=10f

.control
save v(vdd) i(vsup) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7)
+ v(selb8) v(selb9) v(selb10) v(selb11) v(selb12) v(selb13) v(selb14) v(selb15)
+ v(en_core) v(en_core_b) v(release)
echo "stepping 25 input vectors"
tran 1n 2460n

linearize

* Expected inputs for each vector
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 0 10 5 5 5 5 5 5
compose enable values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 0 1
compose biasgood values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 0 1 1 1
compose vrefgood values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1
compose sample values 19 39 59 79 99 119 139 159 179 199 219 239 259 279 299 319 339 359 379 399 419 439 459 1459 2459

* Sample every output 1 ns before the next vector
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let right = 0
let step = 0
while step < 25
  let index = floor(sample[step] + 0.5)
  let good = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = enable[step]*(codes[step] eq $bit)
    let level = v(sel$bit)[index]
    let good = good + want*(level gt high) + (1 - want)*(level lt low)
    let level = v(selb$bit)[index]
    let good = good + (1 - want)*(level gt high) + want*(level lt low)
  end
  let want = enable[step]
  let level = v(en_core)[index]
  let good = good + want*(level gt high) + (1 - want)*(level lt low)
  let level = v(en_core_b)[index]
  let good = good + (1 - want)*(level gt high) + want*(level lt low)
  let want = enable[step]*biasgood[step]*vrefgood[step]
  let level = v(release)[index]
  let good = good + want*(level gt high) + (1 - want)*(level lt low)
  if good < 35
    echo "vector $&step has $&good of 35 outputs right"
  end
  let right = right + good
  let step = step + 1
end

* Count a failed check as wrong outputs
let errors = 25*35 - right
echo "errors = $&errors"

setplot tran1
* Take the idle current late in a settled vector
meas tran isup_off avg i(vsup) from=1400n to=1459n
meas tran isup_on avg i(vsup) from=2400n to=2459n
let idd_off_na = -1e9*isup_off
let idd_on_na = -1e9*isup_on
echo "idd_off_na = $&idd_off_na"
echo "idd_on_na = $&idd_on_na"
.endc

.end
