* Transient-assist regulator, top level

* scale of the drawn wiring, 2 in the doubled-wiring crossing
.param wiring=1

.include ldo_ctrl.sp
.include dac.sp
.include core.sp

.subckt ldo vdd vddp vss vssp out vref en code0 code1 code2 code3

* control
XCTRL vdd vss code0 code1 code2 code3 en bias_ok vref_ok
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en_core en_core_b release ldo_ctrl

* feedback divider
XDAC vdd vss out fb_dn fb_up
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en_core en_core_b ldo_dac

* core
XCORE vdd vddp vss vssp out vref fb_dn fb_up en_core release bias_ok vref_ok ldo_core

* Wiring of the drawn core. Its capacitors sit on the core's inner nets,
* reached by name from here, so that the core's schematic stays free of ideal
* elements for LVS.
.include core_wiring.sp

* wire loads between the blocks
XCFD fb_dn vss cparasitic c=20f
XCFU fb_up vss cparasitic c=20f
XCEN en_core vss cparasitic c=20f
XCRL release vss cparasitic c=20f
.ends ldo
