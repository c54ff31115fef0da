* Output stage

.subckt output_stage vdd vddp vss vssp out gp gn release src_active snk_active
+ fire_src fire_snk arm_src arm_snk

* MP, 80 fingers of 3 um: 10 mA at slow_cold with 0.35 V across it
XMP out gp vddp vddp sg13_lv_pmos w=240u l=0.13u ng=80

* MN, 40 fingers of 2 um: 10 mA at slow_cold with 0.375 V across it
XMN out gn vssp vss sg13_lv_nmos w=80u l=0.13u ng=40

* Arm each side only while released and while the other side is idle.
* The same signals hold the gates off, so the devices break before they make.
XIR release_b release vdd vss sg13g2_inv_1
XAS arm_src release_b snk_active fire_snk vdd vss sg13g2_nor3_1
XAN arm_snk release_b src_active fire_src vdd vss sg13g2_nor3_1
XIN clamp_n arm_snk vdd vss sg13g2_inv_1

* Return the gate clamps to vdd and vss, so that the charge they take off
* the gates never shows in the output devices' own pins.
XMCP gp arm_src vdd vdd sg13_lv_pmos w=2u l=0.13u
XMCN gn clamp_n vss vss sg13_lv_nmos w=2u l=0.13u

* Pull gp up to out while vdd is below the rail, so MP cannot feed the
* held-up rail back into a ramping supply.
XMG gp vddp out vddp sg13_lv_pmos w=2u l=0.13u
.ends output_stage
