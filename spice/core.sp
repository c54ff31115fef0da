* Regulator core

.include bias.sp
.include ea.sp
.include drive_src.sp
.include drive_snk.sp
.include ffwd_cmp.sp
.include ffwd_buf.sp
.include ffwd_logic.sp
.include ffwd_hold.sp
.include ffwd_src.sp
.include ffwd_snk.sp
.include output_stage.sp

.subckt ldo_core vdd vddp vss vssp out vref fb_dn fb_up en_core release bias_ok vref_ok

* bias
XBIAS vdd vss vref en_core vbp vbn bias_ok vref_ok bias

* Decouple the vref pin, then filter vref for the amplifiers and detectors, so that their kickback
* stays off the pin and off the bias block's vref_ok comparator.
XCVP vref vss cap_cmim w=26u l=26u
XRVF vref vref_f vss rhigh w=0.5u l=68u
* 200 kohm and 0.6 pF, 120 ns
XCVF vref_f vss cap_cmim w=20u l=20u

* source loop
XEAP vdd vss vref_f fb_dn vbp src_in ea
XDRP vdd vss src_in ff_src gp vbp vbn fire_src off_src src_active drive_src
XFFP vdd vss fb_dn vref_f vbp vbn ff_src arm_src release fire_src off_src ffwd_src

* sink loop
XEAN vdd vss fb_up vref_f vbp snk_in ea
XDRN vdd vss snk_in ff_snk gn vbp vbn fire_snk off_snk snk_active drive_snk
XFFN vdd vss fb_up vref_f vbp vbn ff_snk arm_snk release fire_snk off_snk ffwd_snk

* output devices and clamps
XOUT vdd vddp vss vssp out gp gn release src_active snk_active off_src off_snk
+ arm_src arm_snk output_stage

* Decouple both bias lines. The comparators and legs that switch on them
* otherwise close a fast loop through their own tails, which stops the
* transient at each feed-forward event.
XCDP vbp vdd cap_cmim w=30u l=30u
XCDN vbn vss cap_cmim w=20u l=20u
.ends ldo_core
