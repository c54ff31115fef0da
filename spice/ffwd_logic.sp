* Feed-forward latch and one-shot

.subckt ffwd_logic vdd vss det win arm low_sense fire fire_b kick_b

* set while armed, moving and outside the window
XS set det win arm vdd vss sg13g2_and3_1

* Reset once the buffer's replica current is low, but never within about
* 0.7 us of firing or while set is high. The kick can lift the rail back past
* the buffer's threshold, and a reset then would let the rail fall and fire
* the path again. The window comparator does not reset the path: it trips
* about 11 mV beyond the edge, where the buffer still carries milliamps.
XBL low low_sense vdd vss sg13g2_buf_1
XRY fire_b late vss rhigh w=0.5u l=340u
XCY late vss cap_cmim w=26u l=26u
XLB late_b late vdd vss sg13g2_buf_1
XYB young_b fire late_b vdd vss sg13g2_nand2_1
XYI young young_b vdd vss sg13g2_inv_1
XH hold young set vdd vss sg13g2_nor2_1
XRL low_b low hold vdd vss sg13g2_nand2_1
XR reset low_b arm vdd vss sg13g2_nand2_1

* Snap the timer to vss once it has run out, while fired. Its slow ramp
* otherwise holds the buffer's gates near mid-rail, and at that crossing a
* transient step at tt once landed the latch in its other state.
XYS late young_b snap vss sg13_lv_nmos w=0.5u l=0.5u
XYF snap fire vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch
XQ fire reset fire_n vdd vss sg13g2_nor2_1
XQN fire_n set fire vdd vss sg13g2_nor2_1
XFB fire_b fire vdd vss sg13g2_inv_1

* kick for about 40 ns after firing, 200 kohm and 0.3 pF
XRD fire_b delay vss rhigh w=0.5u l=68u
XCD delay vss cap_cmim w=14u l=14u
XDB delay_b delay vdd vss sg13g2_buf_1
XK kick_b fire delay_b vdd vss sg13g2_nand2_1
.ends ffwd_logic
