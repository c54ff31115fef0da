* Feed-forward hold

.subckt ffwd_hold vdd vss fb vbp slow arm fire

* follower of the bus, two bias units, pair and mirror as in the comparators
XMFT copy_tail vbp vdd vdd sg13_lv_pmos w=2u l=2u
XMF1 copy_mirror fb copy_tail vdd sg13_lv_pmos w=8u l=1u ng=4
XMF2 copy copy copy_tail vdd sg13_lv_pmos w=8u l=1u ng=4
XMF3 copy_mirror copy_mirror vss vss sg13_lv_nmos w=2u l=3u
XMF4 copy copy_mirror vss vss sg13_lv_nmos w=2u l=3u

* Hold the recent level at the bus while disarmed, so that arming cannot fire
* the detector, and at a follower of the bus while fired, so that a release
* cannot. By the time a path fires the recent level can lag the bus by 60 mV,
* and 2 pF switched straight onto the divider tap pulled the bus 35 mV past
* vref and starved the buffer. While disarmed the hold never lets such a lag
* build up, and it ties the node to the bus itself, so that no DC sweep
* sees the follower's offset switch in as the other side's flag changes.
XIA arm_b arm vdd vss sg13g2_inv_1
XMPA slow arm_b fb vss sg13_lv_nmos w=1u l=0.13u
XMPC slow fire copy vss sg13_lv_nmos w=1u l=0.13u
.ends ffwd_hold
