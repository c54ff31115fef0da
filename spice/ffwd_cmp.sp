* Feed-forward comparator

* The output is high while g2 sits below g1 by more than the offset that the
* finger ratio n1:n2 sets (about 12 mV for 4:3 at 27 C, with a sigma of
* 2.1 to 2.5 mV from mismatch).
* While the output is high a finger of width nh joins the g2 side,
* so the output falls only once g2 is back within the offset of n1:(n2+nh).
* That hysteresis keeps the gain stage from resting between the rails.
.subckt ffwd_cmp vdd vss g1 g2 vbp out n1=4 n2=3 nh=1

* tail, two bias units
XMT tail vbp vdd vdd sg13_lv_pmos w=2u l=2u

* input pair, 2 um2 fingers
XM1 d1 g1 tail vdd sg13_lv_pmos w={2e-6*n1} l=1u ng={n1}
XM2 raw g2 tail vdd sg13_lv_pmos w={2e-6*n2} l=1u ng={n2}

* Steer the hysteresis finger's current into raw or to vss from gates after
* the output. A finger switched at its source left that node floating, and
* with it the first operating point of the edge sweeps failed at random.
XMH hyst g2 tail vdd sg13_lv_pmos w={2e-6*nh} l=1u
XMHS raw switch hyst vdd sg13_lv_pmos w=0.5u l=0.13u
XMHD vss out hyst vdd sg13_lv_pmos w=0.5u l=0.13u

* mirror load, 6 um2 each, small enough to keep its pole near 10 MHz
XM3 d1 d1 vss vss sg13_lv_nmos w=2u l=3u
XM4 raw d1 vss vss sg13_lv_nmos w=2u l=3u

* Gain stage with an NMOS threshold near 0.35 V. The first stage swings only
* up to its tail, about 0.7 V with the bus at 0.3 V. The pull-up is four bias
* units, so the output falls within tens of ns. It draws nothing while the
* output is low, which is its idle state.
XM5 mid raw vss vss sg13_lv_nmos w=1u l=0.5u
XM6 mid vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* restore logic level
XI1 out mid vdd vss sg13g2_inv_1
XI2 switch out vdd vss sg13g2_inv_1
.ends ffwd_cmp
