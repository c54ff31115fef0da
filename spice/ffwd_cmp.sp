* Feed-forward comparator

* The output is high while g2 sits below g1 by more than the offset that the
* width ratio of M1 to M2 sets (about 10 mV for 4:3 in weak inversion).
.subckt ffwd_cmp vdd vss g1 g2 vbp out w1=2u tail=1u

* tail, one or two bias units
XMT tail vbp vdd vdd sg13_lv_pmos w={tail} l=2u

* input pair, small for a light bus load
XM1 d1 g1 tail vdd sg13_lv_pmos w={w1} l=0.5u
XM2 raw g2 tail vdd sg13_lv_pmos w=2u l=0.5u

* mirror load
XM3 d1 d1 vss vss sg13_lv_nmos w=1u l=1u
XM4 raw d1 vss vss sg13_lv_nmos w=1u l=1u

* Gain stage with an NMOS threshold near 0.35 V. The first stage swings only
* up to its tail, about 0.7 V with the bus at 0.3 V, which an inverter's
* 0.6 V threshold would meet slowly and without margin.
XM5 mid raw vss vss sg13_lv_nmos w=1u l=0.5u
XM6 mid vbp vdd vdd sg13_lv_pmos w=2u l=2u

* restore logic level
XI1 out mid vdd vss sg13g2_inv_1
.ends ffwd_cmp
