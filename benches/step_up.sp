Load step 0 to 5 mA from the rail settled on its source edge
.param code=8 ten=1n en0=1 trelease=1u ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
.include started.inc
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo
* Keep the time step short through each firing, because at ngspice's default
* truncation tolerance the step-up run at tt, code 0, read 18 mV more
* undershoot and a second firing.
.options method=gear maxord=2 trtol=1

* load step, 100 ns edge
Vshape shape 0 PWL(0 0 2u 0 2.1u 1)
Vamp amp 0 5m
Bla load_a 0 V=v(shape)*v(amp)

.control
set wr_singlescale
set wr_vecnames

* measure both edges
set table = edges
set edge_reach = 29
.include edges.inc

* start on the source edge, where the buck falls 10 uA short of the load
alter Vsw dc = $&sw_dn
alter Vextra dc = -10u
save v(out) v(vdd) i(Vmp) i(Vmn) v(xdut.xcore.fire_src) v(xdut.xcore.fire_snk)
tran 5n 12u 0 50n
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata step_5ma.txt v(out) vdd_v mp_a mn_a fire_src_v fire_snk_v

* repeat with a 1 mA step
alter Vamp dc = 1m
tran 5n 12u 0 50n
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata step_1ma.txt v(out) vdd_v mp_a mn_a fire_src_v fire_snk_v
.endc
.end
