* Feed-forward latch and one-shots

.subckt ffwd_logic vdd vss vbn det win arm release low fire fire_b kick_b on_b off

* Fire on the bus's level alone for about 0.1 us after the other side's device
* has let this side arm, so that a path armed with its bus already past the
* window comparator's trip fires at once. Its detector cannot, because the
* recent level was held at the bus while disarmed. Never do so at enable,
* while the buses still settle from vss. After that a firing needs the
* detector too.
XAI arm_b arm vdd vss sg13g2_inv_1
XRI release_b release vdd vss sg13g2_inv_1
XMAR armed_by release_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMAU wait arm armed_by vdd sg13_lv_pmos w=0.5u l=0.13u
XMAD wait vbn vss vss sg13_lv_nmos w=1.2u l=2u
XMAC wait release_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XCAR wait vss cap_cmim w=5u l=5u
XAB wait_b wait vdd vss sg13g2_inv_1
XAY young_arm arm_b wait_b vdd vss sg13g2_nor2_1
XDY cause_b det young_arm vdd vss sg13g2_nor2_1
XDI cause cause_b vdd vss sg13g2_inv_1
XS set cause win arm vdd vss sg13g2_and3_1

* Reset when the replica reads the buffer's current as low or the window
* comparator is back inside, but never within about 0.7 us of firing or while
* set is high, and at once on disarming. The kick can lift the rail back
* inside, and a reset then would let the rail fall and fire the path again.
* Inside, the buffer is held off instead and takes over again without a kick
* if the rail falls back past the trip.
XRY fire_b late vss rhigh w=0.5u l=340u
XCY late vss cap_cmim w=26u l=26u
XLB late_b late vdd vss sg13g2_buf_1
XYB young_b fire late_b vdd vss sg13g2_nand2_1
XYI young young_b vdd vss sg13g2_inv_1
XH hold young set vdd vss sg13g2_nor2_1
XLN low_n low vdd vss sg13g2_inv_1
XLW done low_n win vdd vss sg13g2_nand2_1
XRL done_b done hold vdd vss sg13g2_nand2_1
XR reset done_b arm vdd vss sg13g2_nand2_1

* Snap the timer to vss once it has run out, while fired. Its slow ramp
* otherwise holds the buffer's gates near mid-rail, and at that crossing a
* transient step at tt once landed the latch in its other state.
XYS late young_b snap vss sg13_lv_nmos w=0.5u l=0.5u
XYF snap fire vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch
XQ fire reset fire_n vdd vss sg13g2_nor2_1
XQN fire_n set fire vdd vss sg13g2_nor2_1
XFB fire_b fire vdd vss sg13g2_inv_1

* buffer on while fired and outside
XON on_b fire win vdd vss sg13g2_nand2_1

* kick for about 40 ns after firing, 200 kohm and 0.3 pF
XRD fire_b delay vss rhigh w=0.5u l=68u
XCD delay vss cap_cmim w=14u l=14u
XDB delay_b delay vdd vss sg13g2_buf_1
XK kick_b fire delay_b vdd vss sg13g2_nand2_1

* Switch the side's own loop off for about 80 ns once the window comparator
* returns inside, so that its device stops within tens of ns instead of
* leaving its slow gate nodes to the bleeds while the other side waits.
XWI win_b win vdd vss sg13g2_inv_1
XMWU outside win_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMWD outside vbn vss vss sg13_lv_nmos w=1.2u l=2u
XCWO outside vss cap_cmim w=4u l=4u
XWB outside_b outside vdd vss sg13g2_inv_1
XOF off win outside_b vdd vss sg13g2_nor2_1
.ends ffwd_logic
