Load step 0 to 5 mA from the rail settled on its source edge
.param code=8 ten=1n en0=1 trelease=1u ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

* load step, 100 ns edge
Vshape shape 0 PWL(0 0 2u 0 2.1u 1)
Vamp amp 0 5m
Bla load_a 0 V=v(shape)*v(amp)

.control
set wr_singlescale
set wr_vecnames

* measure both edges
dc Vsw -0.06 0.06 0.5m
let rail_v = v(out)
let reg_a = i(Vsw)
wrdata edges.txt rail_v reg_a
meas dc sw_dn find v(sw) when i(Vsw)=10u fall=1
meas dc sw_up find v(sw) when i(Vsw)=-10u fall=1

* start on the source edge, where the buck falls 10 uA short of the load
alter Vsw dc = $&sw_dn
alter Vextra dc = -10u
save v(out) i(Vmp) i(Vmn)
tran 5n 10u 0 50n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata step_5ma.txt v(out) mp_a mn_a

* repeat with a 1 mA step
alter Vamp dc = 1m
tran 5n 10u 0 50n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata step_1ma.txt v(out) mp_a mn_a
.endc
.end
