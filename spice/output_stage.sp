* Output stage

.subckt output_stage vdd vddp vss vssp out gp gn release src_active snk_active
+ off_src off_snk arm_src arm_snk

* MP, 80 fingers of 3 um: 10 mA at slow_cold with 0.35 V across it
XMP out gp vddp mp_well sg13_lv_pmos w=240u l=0.13u ng=80

* Switch MP's well to the higher of vdd and out, so that its drain junction
* cannot feed a held-up rail back into a ramping supply. The well is fed from
* vdd, which is joined to vddp outside, to keep the gate clamp's charge out of
* MP's own pin.
* WV, 8 um: well within 0.6 mV of vdd at slow_cold with MP fully on and the
* rail up to 0.70 V, but only with nothing else drawn from the well
XWV mp_well out vdd mp_well sg13_lv_pmos w=8u l=0.13u
* WO carries only leakage while it holds the well at a held-up rail
XWO mp_well vdd out mp_well sg13_lv_pmos w=2u l=0.13u

* Give the well 80 um2 of gate to vss. The clamp's edge would otherwise kick
* the light well, and through MP's source junction and gate the kick shows as
* a reverse spike in vddp. It leaks 1 to 33 nA over the corners.
XCW mp_well vss mp_well mp_well sg13_lv_pmos w=10u l=8u ng=2

* MN, 40 fingers of 2 um: 10 mA at slow_cold with 0.375 V across it
XMN out gn vssp vss sg13_lv_nmos w=80u l=0.13u ng=40

* Arm each side only while released and while the other side's device
* conducts less than about 20 uA. The same signals hold the gates off, so the
* devices break before they make. A side's switch-off pulse clamps its own
* gate too.
XIR release_b release vdd vss sg13g2_inv_1
XAS arm_src release_b snk_active vdd vss sg13g2_nor2_1
XAN arm_snk release_b src_active vdd vss sg13g2_nor2_1
XIPS arm_src_b arm_src vdd vss sg13g2_inv_1
XGP clamp_p arm_src_b off_src vdd vss sg13g2_nor2_1
XINS arm_snk_b arm_snk vdd vss sg13g2_inv_1
XGN keep_n arm_snk_b off_snk vdd vss sg13g2_nor2_1
XIN clamp_n keep_n vdd vss sg13g2_inv_1

* Return the gate clamps to MP's well and to vss, so that the charge they
* take off the gates never shows in the output devices' own pins. While vdd
* is below a held-up rail the well is at the rail, so the clamp holds MP off
* instead of pulling its gate down to the supply.
XMCP gp clamp_p mp_well mp_well sg13_lv_pmos w=2u l=0.13u
XMCN gn clamp_n vss vss sg13_lv_nmos w=2u l=0.13u

* Pull gp up to out while vdd is below the rail, so MP cannot feed the
* held-up rail back into a ramping supply.
XMG gp vddp out mp_well sg13_lv_pmos w=2u l=0.13u
.ends output_stage
