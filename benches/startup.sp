Start-up from a supply ramp, with a held-up rail and with a low reference
.param code=8 ten=12u en0=0 trelease=1 ramp=1 tramp=10u vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo
.options method=gear maxord=2

.control
set wr_singlescale
set wr_vecnames

* supply ramp over 10 us, enable at 12 us, rail held at the set point
save i(Vdd) i(Vmp) v(xdut.release)
tran 10n 40u
let core_a = -i(Vdd) - i(Vmp)
wrdata startup.txt core_a v(xdut.release)

* enable high through the whole ramp, rail held at 0.70 V
alterparam code=15
alterparam ten=1n
alterparam en0=1
reset
save i(Vmp)
tran 10n 15u
let mp_a = i(Vmp)
wrdata held_rail.txt mp_a

* reference at 0.20 V, code 15, rail held at 0.70 V
alterparam vref_v=0.2
alterparam ten=2u
alterparam en0=0
alterparam ramp=0
reset
save i(Vmn) v(xdut.release)
tran 10n 20u
let mn_a = i(Vmn)
wrdata low_vref.txt mn_a v(xdut.release)
.endc
.end
