* Source-side feed-forward

.subckt ffwd_src vdd vss fb vref vbp vbn drive arm fire

* recent level of the bus, 14 Mohm and 2 pF for about 28 us
XRS fb slow vss rhigh w=0.5u l=4700u
XCS slow vss cap_cmim w=36u l=36u

* Precharge the recent level while disarmed, so that arming never fires.
XIA arm_b arm vdd vss sg13g2_inv_1
XMPC slow arm_b fb vss sg13_lv_nmos w=1u l=0.13u

* fall detector, bus 10 mV below its recent level
XCA vdd vss slow fb vbp fall ffwd_cmp w1=2.66u tail=2u

* window detector, bus below vref
XCB vdd vss vref fb vbp below ffwd_cmp w1=2u

* fire only while armed, falling and outside the window
XAF fire fall below arm vdd vss sg13g2_and3_1

* hold leg, 20 bias units for 5 uA into the gate drive's NMOS diode, which
* reaches MP at 1:1500
* Feed the leg's gate through 200 kohm, because its channel charge changes
* with every switching of the drain and would otherwise kick the shared vbp.
XIF fire_b fire vdd vss sg13g2_inv_1
XRG vbp gate vdd rhigh w=0.5u l=68u
XML leg gate vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XMW drive fire_b leg vdd sg13_lv_pmos w=2u l=0.13u
.ends ffwd_src
