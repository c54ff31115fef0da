Window edges from a slow sweep of the rail
.param code=8 ten=1n en0=1 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
.include started.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

.control
set wr_singlescale
set wr_vecnames

* sweep both edges and both vref comparators
set table = edges
set edge_reach = 48
.include edges.inc

* hold the rail at the set point and watch both detectors once armed
alter Vsw dc = 0
save v(vdd) v(xdut.release) v(xdut.xcore.xffp.fall) v(xdut.xcore.xffn.rise)
tran 20n 1u
let vdd_v = v(vdd)
let release_v = v(xdut.release)
let fall_v = v(xdut.xcore.xffp.fall)
let rise_v = v(xdut.xcore.xffn.rise)
wrdata static.txt vdd_v release_v fall_v rise_v
.endc
.end
