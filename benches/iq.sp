Quiescent current with the rail held at the set point
.param code=8 ten=1u en0=0 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo
.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames
save i(Vdd) i(Vforce) i(Vmp) i(Vmn)
tran 20n 100u
let supply_a = -i(Vdd)
let rail_a = -i(Vforce)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata iq.txt supply_a rail_a mp_a mn_a
.endc
.end
