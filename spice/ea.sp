* Error amplifier

* Output current flows into the gate-drive diode while inp is above inn,
* and the output falls to vss (diode off) while inp is below inn.
.subckt ea vdd vss inp inn vbp out

* tail, eight bias units for 2 uA
XMT tail vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* input pair, 10 um2 each for about 1 mV offset sigma, weak inversion at 1 uA
XM1 d1 inp tail vdd sg13_lv_pmos w=10u l=1u ng=2
XM2 out inn tail vdd sg13_lv_pmos w=10u l=1u ng=2

* mirror load, long for matching
XM3 d1 d1 vss vss sg13_lv_nmos w=2u l=2u
XM4 out d1 vss vss sg13_lv_nmos w=2u l=2u
.ends ea
