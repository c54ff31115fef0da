Feed-forward detector direction under a forced rail step
.param code=8 ten=1n en0=1 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo
* Keep the time step short through each firing, because at ngspice's default
* truncation tolerance the step-up run at tt, code 0, read 18 mV more
* undershoot and a second firing.
.options method=gear maxord=2 trtol=1

.control
set wr_singlescale
set wr_vecnames

* Step the forced rail 60 mV down at 2 us and back at 5 us, then 60 mV up at
* 10 us. Vsw maps to the rail offset through Boffset's piecewise line, so each
* ramp takes the breakpoints at -2, -37 and -40 (-10, -45 and -60 mV) at the
* times that keep the rail's own ramp straight over 100 ns.
alter @Vsw[pwl] = [ 0 0 2u 0 2.0167u -2 2.075u -37 2.1u -40 5u -40 5.025u -37 5.0833u -2 5.1u 0 10u 0 10.0167u 2 10.075u 37 10.1u 40 ]
save v(out) v(vdd) v(xdut.release) v(xdut.xcore.fire_src) v(xdut.xcore.fire_snk)
* Limit the step to 10 ns. While the forced rail sits still the step grows
* to 35 ns or more, and at slow_cold a latch or timer snap that flips within
* one step sent Newton to hundreds of volts, and the shorter retry started
* from there and went NaN.
tran 5n 13u 0 10n
let vdd_v = v(vdd)
let release_v = v(xdut.release)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata detect.txt v(out) vdd_v release_v fire_src_v fire_snk_v
.endc
.end
