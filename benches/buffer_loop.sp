Loop gain of each side with its feed-forward buffer held on, broken at its divider bus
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

* Hold the rail through 1 kH, as in the loop bench, and sweep it with Vsw.
* Each sweep starts at the set point with both latches reset, because a
* first operating point with a latch held fired found no solution at
* slow_cold, code 15, sink side. The side's latch output then rises to vdd
* over three steps, and the rail steps outward, 4 mV apart to 12 mV, then to
* 36 mV in steps of 0.2 mV for the two lowest currents, which lie where a
* device's current rises tenfold within about a millivolt as its buffer
* starts to source, and of 1 mV for the others. The lowest currents end the
* sweep there, the others go on in 4 mV steps, 30 mV a milliampere, which
* covers every point of the row by about twice. Vside sets the direction,
* down for the source side.
.param step_mv = {iout_ma < 1 ? 0.2 : 1}
.param span_mv = {iout_ma < 1 ? 36 : min(36 + 30*iout_ma, 320)}
Vsw sw 0 0
Vstep step 0 {step_mv*1m}
Vfine fine_end 0 {3 + 24/step_mv}
Vend sweep_end 0 {6 + 24/step_mv + (span_mv - 36)/4}
Bstep steps 0 V=max(v(sw) - 3, 0)
Vside side 0 -1
Vset center 0 {0.4+0.02*code}
Bhold hold 0 V=v(center) + v(side)*(0.004*min(v(steps), 3)
+ + v(step)*max(min(v(steps), v(fine_end)) - 3, 0) + 0.004*max(v(steps) - v(fine_end), 0))
Lhold hold out 1k

* Hold the side under test fired and the other side reset, each through
* 1 ohm. The latch then sits in its fired state with the kick timed out, and
* only the buffer's tail is switched on. Where the latch's reset is asserted,
* its gate pulls against the source, and through 100 ohm that left the latch
* output 30 mV low.
Vfire_src fire_src_level 0 {vdd}
Vfire_snk fire_snk_level 0 0
Blevel_src level_src 0 V=v(fire_src_level)*min(v(sw)/3, 1)
Blevel_snk level_snk 0 V=v(fire_snk_level)*min(v(sw)/3, 1)
Rlevel_src xcore.fire_src level_src 1
Rlevel_snk xcore.fire_snk level_snk 1

* Hold the side's window comparator tripped from the first point on, as it
* stays from the firing until the bus is back 4 mV inside vref. Its input
* pair loads the bus, and operating points that landed in its other
* hysteresis state read 2 degrees less margin at tt, code 0, 2 mA, sink side.
* Held, it also leaves no hysteresis fold for the sweep to cross, where at
* slow_cold the sink sweeps stopped.
Rwindow_src xcore.xffp.below fire_src_level 1
Rwindow_snk xcore.xffn.above fire_snk_level 1

* Read the operating point from the AC run itself. Each probe is a DC value
* times a unit AC source, so its AC value is that DC value. A separate op
* would repeat the whole operating-point search that the AC run makes anyway.
Vunit unit 0 DC 0 AC 1
Bhold_v hold_v 0 V=v(unit)*v(hold)
Bvdd_v vdd_v 0 V=v(unit)*v(vdd)
Bmp_a mp_a 0 V=v(unit)*i(Vmp)
Bmn_a mn_a 0 V=v(unit)*i(Vmn)
Bfire_src fire_src_v 0 V=v(unit)*v(xcore.fire_src)
Bfire_snk fire_snk_v 0 V=v(unit)*v(xcore.fire_snk)
Btail_src tail_src_v 0 V=v(unit)*v(xcore.xffp.fire_b)
Btail_snk tail_snk_v 0 V=v(unit)*v(xcore.xffn.fire_b)
Bdrive_src drive_src_v 0 V=v(unit)*v(xcore.ff_src)
Bdrive_snk drive_snk_v 0 V=v(unit)*v(xcore.ff_snk)
Bbus_dn bus_dn_v 0 V=v(unit)*v(fb_dn)
Bbus_up bus_up_v 0 V=v(unit)*v(fb_up)
Bvref vref_v 0 V=v(unit)*v(vref)

* Ease each operating point's gmin steps by a factor of 3 in place of 10,
* because at tt, code 15, 0.1 mA the run then takes 7100 iterations in place
* of 12000 (at slow_cold 9800 in place of 6600). Allow 1000 iterations a step,
* as the loop bench does. With 100, the AC run's own operating point at tt,
* code 15, 5 mA, source side, found no solution.
.options gminfactor=3 itl1=1000

.control
set wr_singlescale
set wr_vecnames
let iset = @Idraw[dc]
let vsup = @Vfire_src[dc]
let last = @Vend[dc]

* source loop: find the held rail at which MP carries the drawn current
dc Vsw 0 $&last 1
meas dc sw_src find v(sw) when i(Vmp)=$&iset rise=1

* Release the rail there and break the loop at fb_dn. Start at 200 Hz, as the
* loop bench does, because at 0.1 mA the dominant pole lies near 1.6 kHz and
* the loop gain's phase at 1 kHz is already past 30 degrees.
alter Vsw dc = $&sw_src
ac dec 40 200 100meg
let iset_a = real(v(unit))*$&iset
let hold_v = real(v(hold_v))
let vdd_v = real(v(vdd_v))
let mp_a = real(v(mp_a))
let mn_a = real(v(mn_a))
let fire_v = real(v(fire_src_v))
let tail_v = real(v(tail_src_v))
let drive_v = real(v(drive_src_v))
let bus_v = real(v(bus_dn_v))
let vref_v = real(v(vref_v))
let loop_re = real(-v(dn_dac)/v(fb_dn))
let loop_im = imag(-v(dn_dac)/v(fb_dn))
wrdata src_ac.txt loop_re loop_im iset_a hold_v vdd_v mp_a mn_a fire_v tail_v drive_v bus_v vref_v

* sink loop, its own path fired, the source path reset, the current pushed
alter Vfire_src dc = 0
alter Vfire_snk dc = $&vsup
alter Ipush dc = $&iset
alter Idraw dc = 0
alter Vside dc = 1
alter Vinj_dn ac = 0
alter Vinj_up ac = 1
dc Vsw 0 $&last 1
meas dc sw_snk find v(sw) when i(Vmn)=$&iset rise=1

* release the rail there and break the loop at fb_up
alter Vsw dc = $&sw_snk
ac dec 40 200 100meg
let iset_a = real(v(unit))*$&iset
let hold_v = real(v(hold_v))
let vdd_v = real(v(vdd_v))
let mp_a = real(v(mp_a))
let mn_a = real(v(mn_a))
let fire_v = real(v(fire_snk_v))
let tail_v = real(v(tail_snk_v))
let drive_v = real(v(drive_snk_v))
let bus_v = real(v(bus_up_v))
let vref_v = real(v(vref_v))
let loop_re = real(-v(up_dac)/v(fb_up))
let loop_im = imag(-v(up_dac)/v(fb_up))
wrdata snk_ac.txt loop_re loop_im iset_a hold_v vdd_v mp_a mn_a fire_v tail_v drive_v bus_v vref_v
.endc
.end
