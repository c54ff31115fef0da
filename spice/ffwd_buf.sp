* Feed-forward buffer

* A second transconductor on the bus, switched on by the detector. Its output
* current leaves from out while inn sits below inp by more than about 3 mV.
* A preamplifier with a gain of two halves the error at which the output
* stage carries a given share of its tail, because that stage's tail also
* bounds the device current.
.subckt ffwd_buf vdd vss inp inn vbp en_b out

* Tails, 8 and 40 bias units for 2 and 10 uA, switched at their drains. The
* gates are fed through 200 kohm so that the switching drains cannot kick
* the shared vbp.
XRG vbp gate vdd rhigh w=0.5u l=68u
XMTA lega gate vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMSA taila en_b lega vdd sg13_lv_pmos w=1u l=0.13u
XMT leg gate vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XMS tail en_b leg vdd sg13_lv_pmos w=4u l=0.13u

* preamplifier pair, 22:20 fingers for the threshold
XMA1 pa inp taila vdd sg13_lv_pmos w=22u l=0.5u ng=11
XMA2 pb inn taila vdd sg13_lv_pmos w=20u l=0.5u ng=10

* Diode loads 3:1 against cross-coupled ones, for a differential gain of
* about two without hysteresis.
XMDA pa pa vss vss sg13_lv_nmos w=3u l=1u
XMXA pa pb vss vss sg13_lv_nmos w=1u l=1u
XMDB pb pb vss vss sg13_lv_nmos w=3u l=1u
XMXB pb pa vss vss sg13_lv_nmos w=1u l=1u

* output pair, wide for weak inversion at 5 uA a side
XM1 d1 pb tail vdd sg13_lv_pmos w=40u l=0.5u ng=20
XM2 out pa tail vdd sg13_lv_pmos w=40u l=0.5u ng=20

* mirror load
XM3 d1 d1 vss vss sg13_lv_nmos w=4u l=1u
XM4 out d1 vss vss sg13_lv_nmos w=4u l=1u

* Shadow of the output pair at a twentieth, its mirror 9:8 so that it trips
* just before the buffer starts to source. Off, the output sits where the
* mirror balances XM2 in triode, tens of mV, and at 85 C the diode below
* conducts there. The shadow turns a clamp on to pull the output to vss.
XM5 sa pa tail vdd sg13_lv_pmos w=2u l=0.5u
XM6 sb pb tail vdd sg13_lv_pmos w=2u l=0.5u
XM7 sa sa vss vss sg13_lv_nmos w=0.8u l=2u
XM8 sb sa vss vss sg13_lv_nmos w=0.9u l=2u
XMC out sb vss vss sg13_lv_nmos w=4u l=0.5u ng=2
.ends ffwd_buf
