* Sink-side feed-forward

.subckt ffwd_snk vdd vss fb vref vbp vbn drive arm release fire off

* recent level of the bus, 14 Mohm and 2 pF for about 28 us
XRS fb slow vss rhigh w=0.5u l=4700u
XCS slow vss cap_cmim w=36u l=36u

* hold the recent level while disarmed or fired
XH vdd vss fb vbp slow arm fire ffwd_hold

* rise detector, bus 10 mV above its recent level
XCA vdd vss fb slow vbp rise ffwd_cmp n1=4 n2=3 nh=0.4

* window comparator, bus 11 to 14 mV above vref, back inside 1 to 2 mV below it
XCB vdd vss fb vref vbp above ffwd_cmp n1=4 n2=3 nh=1.5

* latch, kick, release and switch-off
XL vdd vss vbn rise above arm release low fire fire_b kick_b on_b off ffwd_logic

* buffer into the drive's feed-forward diode
XB vdd vss fb vref vbp on_b drive ffwd_buf

* kick, twelve bias units for 3 uA, or about 5 mA at MN
XRK vbp kick_gate vdd rhigh w=0.5u l=68u
XMK kick_leg kick_gate vdd vdd sg13_lv_pmos w=12u l=2u ng=6
XMKS drive kick_b kick_leg vdd sg13_lv_pmos w=2u l=0.13u

* hold the diode at vss while the buffer is off
XMZ drive on_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Replica of the diode's current against 50 nA, about 0.1 mA at MN. Its
* buffer sits beside it, so the long wire to the latch is driven by a gate.
XMR low_sense drive vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMRP low_sense vbp vdd vdd sg13_lv_pmos w=0.5u l=5u
XBL low low_sense vdd vss sg13g2_buf_1
.ends ffwd_snk
