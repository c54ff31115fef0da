Load step 5 to 0 mA from each edge of the window and from a source hold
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

* load release, 100 ns edge
Vshape shape 0 PWL(0 1 2u 1 2.1u 0)
Vamp amp 0 5m
Bla load_a 0 V=v(shape)*v(amp)

.control
set wr_singlescale
set wr_vecnames

* measure both edges
set table = edges
set edge_reach = 29
.include edges.inc
set sink_edge = $&sw_up
set source_edge = $&sw_dn

* start on the source edge, where the buck falls 10 uA short of the load
alter Vsw dc = $source_edge
alter Vextra dc = -10u
save v(out) v(vdd) i(Vmp) i(Vmn) v(xdut.xcore.fire_src) v(xdut.xcore.fire_snk)
tran 5n 12u 0 50n
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata from_dn.txt v(out) vdd_v mp_a mn_a fire_src_v fire_snk_v

* start on the sink edge, where the buck exceeds the load by 10 uA
alter Vsw dc = $sink_edge
alter Vextra dc = 10u
tran 5n 12u 0 50n
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata from_up.txt v(out) vdd_v mp_a mn_a fire_src_v fire_snk_v

* start on the source edge while MP still holds 0.5 mA of the lagging buck's
* deficit, so that the sink side arms only once MP has been switched off
alter Vsw dc = $source_edge
alter Vextra dc = -0.5m
tran 5n 12u 0 50n
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_src_v = v(xdut.xcore.fire_src)
let fire_snk_v = v(xdut.xcore.fire_snk)
wrdata from_hold.txt v(out) vdd_v mp_a mn_a fire_src_v fire_snk_v
.endc
.end
