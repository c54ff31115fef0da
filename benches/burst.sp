Readout-burst profile through the whole regulator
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

* burst profile at 5 mA
.include ../tests/cases/readout_burst.inc
Vamp amp 0 5m
Bla load_a 0 V=v(shape)*v(amp)

.control
set wr_singlescale
set wr_vecnames

* measure both edges
set table = edges
set edge_reach = 29
.include edges.inc

* start on the source edge with a standing draw of 10 uA, and run the profile
alter Vsw dc = $&sw_dn
alter Vextra dc = -10u
save v(out) i(Vmp) i(Vmn) v(load_a)
* Limit the step to 10 ns. At slow_cold a latch and kick that flip within
* one 20 ns step sent Newton into the logic's stack nodes, and the shorter
* retry started from there and went NaN.
tran 5n 56u 0 10n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata burst.txt v(out) mp_a mn_a v(load_a)
.endc
.end
