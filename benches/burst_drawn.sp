Readout-burst profile on the extracted core, its edges from slow rail ramps
.param code=8 ten=1n en0=1 trelease=1u ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
* The extracted core carries its own wiring, so the schematic's wiring
* capacitors are left out.
.param wiring=0
.include supply.inc
.include rail.inc
.include started.inc
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo
.options method=gear maxord=2 trtol=1

* burst profile at 5 mA, off during the ramps
.include ../tests/cases/readout_burst.inc
Vamp amp 0 0
Bla load_a 0 V=v(shape)*v(amp)

.control
set wr_singlescale
set wr_vecnames

* On the extracted core the edge sweeps' DC stepping stopped, while a single
* operating point converges. So each edge is the rail at which its device
* reaches 10 uA on a 0.5 mV/us ramp of the forced rail, from 15 to 35 mV out
* (Vsw -7 to -27 and 7 to 27). Each run starts from a reset, because an
* operating point sought from the end of the run before failed, and from the
* source's dc value, set to its first point.
alter @vgforce[pwl] = [ 0 1 1 1 ]
alter @vsw[pwl] = [ 0 -7 40u -27 ]
alter Vsw dc = -7
save v(out) v(sw) i(Vmp) i(Vmn)
tran 20n 40u 0 50n
meas tran sw_dn find v(sw) when i(Vmp)=10u rise=1
set sw_dn_v = $&sw_dn
let mp_a = i(Vmp)
wrdata ramp_dn.txt v(out) mp_a

reset
alter @vgforce[pwl] = [ 0 1 1 1 ]
alter @vsw[pwl] = [ 0 7 40u 27 ]
alter Vsw dc = 7
save v(out) v(sw) i(Vmp) i(Vmn)
tran 20n 40u 0 50n
let mn_a = i(Vmn)
wrdata ramp_up.txt v(out) mn_a

* Start from the down ramp's own operating point, 15 mV inside with no
* load, then add the standing draw of 10 uA and the burst amplitude, move the
* forced rail to the source edge by 0.8 us, release the force at 1 us and run
* the profile. The sign-off's burst bench starts on the source edge itself,
* but on this netlist that operating point failed, and so did one at 15 mV
* inside with the draw already on.
reset
let sw_dn = $sw_dn_v
alter @vsw[pwl] = [ 0 -7 0.8u $&sw_dn 1 $&sw_dn ]
alter Vsw dc = -7
alter @vamp[pwl] = [ 0 0 0.5u 5m 1 5m ]
alter @vextra[pwl] = [ 0 0 0.5u -10u 1 -10u ]
save v(out) i(Vmp) i(Vmn) v(load_a)
tran 5n 56u 0 10n
let mp_a = i(Vmp)
let mn_a = i(Vmn)
wrdata burst.txt v(out) mp_a mn_a v(load_a)
.endc
.end
