Load step 5 to 0 mA from each edge of the window
.param code=8 ten=1n en0=1 rforce=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

* load release, 100 ns edge
Vshape shape 0 PWL(0 1 2u 1 2.1u 0)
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

* free the rail, which settles on the source edge with the buck equal to the load
alter Rforce = 1e12
save v(out) i(Vmp) i(Vmn)
tran 5n 10u 0 50n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata from_dn.txt v(out) mp_a mn_a

* let the buck exceed the load by 20 uA, so that the rail settles on the sink edge
alter Vextra dc = 20u
tran 5n 10u 0 50n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata from_up.txt v(out) mp_a mn_a
.endc
.end
