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
XCORE vdd vddp 0 vssp out vref fb_dn fb_up en_core release bias_ok vref_ok ldo_core
Vinj_dn dn_dac fb_dn DC 0 AC 1
Vinj_up up_dac fb_up DC 0 AC 0
XCFD fb_dn 0 cparasitic c=20f
XCFU fb_up 0 cparasitic c=20f

* rail with the buck held at zero, device current set by a DC source
Cout out 0 10n
Idraw out 0 {iout_ma*1m}
Ipush 0 out 0

.control
set wr_singlescale
set wr_vecnames

* source loop, current drawn from the rail
let iset = @Idraw[dc]
op
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_v = v(xcore.fire_src)
wrdata src_op.txt iset mp_a mn_a fire_v
ac dec 40 1k 100meg
let loop_re = real(-v(dn_dac)/v(fb_dn))
let loop_im = imag(-v(dn_dac)/v(fb_dn))
wrdata src_ac.txt loop_re loop_im

* sink loop, the same current pushed into the rail
alter Ipush dc = $&iset
alter Idraw dc = 0
alter Vinj_dn ac = 0
alter Vinj_up ac = 1
op
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let fire_v = v(xcore.fire_snk)
wrdata snk_op.txt iset mp_a mn_a fire_v
ac dec 40 1k 100meg
let loop_re = real(-v(up_dac)/v(fb_up))
let loop_im = imag(-v(up_dac)/v(fb_up))
wrdata snk_ac.txt loop_re loop_im
.endc
.end
