Window edges from a slow sweep of the rail
.param code=8 ten=1n en0=1 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

.control
set wr_singlescale
set wr_vecnames
dc Vsw -0.06 0.06 0.5m
let rail_v = v(out)
let reg_a = i(Vsw)
wrdata window.txt rail_v reg_a
.endc
.end
