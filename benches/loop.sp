Loop gain of each linear loop, broken at its divider bus
.param code=0 iout_ma=1 ten=1n en0=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc

* the regulator's cells, with a series injection source in each bus
XCTRL vdd 0 code0 code1 code2 code3 en bias_ok vref_ok
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en_core en_core_b release ldo_ctrl
XDAC vdd 0 out dn_dac up_dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en_core en_core_b ldo_dac
XCORE vdd vddp vss vssp out vref fb_dn fb_up en_core release bias_ok vref_ok ldo_core
Vss vss 0 0
Vinj_dn dn_dac fb_dn DC 0 AC 1
Vinj_up up_dac fb_up DC 0 AC 0
XCFD fb_dn 0 cparasitic c=20f
XCFU fb_up 0 cparasitic c=20f

* the drawn core's wiring
.include ../spice/core_wiring.sp

* rail with the buck held at zero, device current set by a DC source
Cout out 0 10n
Idraw out 0 {iout_ma*1m}
Ipush 0 out 0

* Hold the rail through 1 kH. At DC the source sets the rail, and with it the
* device current, so that no operating point has to cross the dead zone. The
* choke resonates with the rail capacitor near 50 Hz and leaves the loop
* free above.
Vhold hold 0 {0.4+0.02*code}
Lhold hold out 1k

* Keep both feed-forward paths idle. With the bus held still neither detector
* can set a latch, so a set latch is only the other DC solution of a bistable
* cell. Fresh operating points (each fine sweep's first point, the released
* rail) landed on it at random, with a buffer driving milliamps into the
* device, and nodesets did not hold through gmin stepping. A reset latch
* carries no current in these resistors.
Ridle_src xcore.fire_src 0 100
Ridle_snk xcore.fire_snk 0 100

* Damp Newton's node steps, which the operating points for the AC runs need
* far out of the window. Allow 1000 iterations at an operating point, because
* the damping shrinks a runaway stack node of a standard cell by only about a
* tenth an iteration, and from 1.4 kV that outlasted the default 100 (sink
* side, fast_hot, code 0, 2 mA).
.options nodedamping=1 itl1=1000

.control
set wr_singlescale
set wr_vecnames
let iset = @Idraw[dc]
let vset = @Vhold[dc]

* source loop: find the held rail at which MP carries the drawn current
let lo = vset - 0.3
dc Vhold $&lo $&vset 2m
meas dc hold_coarse find v(hold) when i(Vmp)=$&iset fall=last
let lo = hold_coarse - 2m
let hi = hold_coarse + 2m
dc Vhold $&lo $&hi 0.2m
meas dc hold_src find v(hold) when i(Vmp)=$&iset fall=last

* release the rail there and break the loop at fb_dn
alter Vhold dc = $&hold_src
op
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_v = v(xcore.fire_src)
let bus_v = v(fb_dn)
let vref_v = v(vref)
wrdata src_op.txt iset vdd_v mp_a mn_a fire_v bus_v vref_v
ac dec 40 200 100meg
let loop_re = real(-v(dn_dac)/v(fb_dn))
let loop_im = imag(-v(dn_dac)/v(fb_dn))
wrdata src_ac.txt loop_re loop_im

* sink loop, the same current pushed into the rail
alter Ipush dc = $&iset
alter Idraw dc = 0
alter Vinj_dn ac = 0
alter Vinj_up ac = 1
let hi = vset + 0.3
dc Vhold $&vset $&hi 2m
meas dc hold_coarse find v(hold) when i(Vmn)=$&iset rise=1
let lo = hold_coarse - 2m
let hi = hold_coarse + 2m
dc Vhold $&lo $&hi 0.2m
meas dc hold_snk find v(hold) when i(Vmn)=$&iset rise=1

* release the rail there and break the loop at fb_up
alter Vhold dc = $&hold_snk
op
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_v = v(xcore.fire_snk)
let bus_v = v(fb_up)
let vref_v = v(vref)
wrdata snk_op.txt iset vdd_v mp_a mn_a fire_v bus_v vref_v
ac dec 40 200 100meg
let loop_re = real(-v(up_dac)/v(fb_up))
let loop_im = imag(-v(up_dac)/v(fb_up))
wrdata snk_ac.txt loop_re loop_im
.endc
.end
