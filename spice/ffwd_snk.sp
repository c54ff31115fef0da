* Sink-side feed-forward

.subckt ffwd_snk vdd vss fb vref vbp vbn gn arm fire

* recent level of the bus, 14 Mohm and 2 pF for about 28 us
XRS fb slow vss rhigh w=0.5u l=4700u
XCS slow vss cap_cmim w=36u l=36u

* Precharge the recent level while disarmed, so that arming never fires.
XIA arm_b arm vdd vss sg13g2_inv_1
XMPC slow arm_b fb vss sg13_lv_nmos w=1u l=0.13u

* rise detector, bus 10 mV above its recent level
XCA vdd vss fb slow vbp rise ffwd_cmp w1=2.66u tail=2u

* window detector, bus above vref
XCB vdd vss fb vref vbp above ffwd_cmp w1=2u

* fire only while armed, rising and outside the window
XAF fire rise above arm vdd vss sg13g2_and3_1
XIF fire_b fire vdd vss sg13g2_inv_1

* hold leg, 29 bias units for about 7.2 uA, which MN mirrors at about 1:1000
* Feed the leg's gate through 200 kohm, because its channel charge changes
* with every switching of the drain and would otherwise kick the shared vbp.
XRG vbp gate vdd rhigh w=0.5u l=68u
XML leg gate vdd vdd sg13_lv_pmos w=29u l=2u ng=6
XMW gn fire_b leg vdd sg13_lv_pmos w=2u l=0.13u
.ends ffwd_snk
