* Error amplifier

* Output current flows into the gate drive's diode while inn is below inp.
* While inn is above inp the output cascode cuts off, so the amplifier can
* never pull the diode node and leaves it to the drive's bleed.
.subckt ea vdd vss inp inn vbp out

* tail, eight bias units for 2 uA
XMT tail vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* Input pair, 10 um2 each for about 1 mV offset sigma, W/L of 40 for weak
* inversion at 1 uA. M2 is 5 percent wider to cancel about 2 mV of systematic offset from
* the bleeds and the load mirror.
XM1 d1 inp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM2 o1 inn tail vdd sg13_lv_pmos w=21u l=0.5u ng=4

* mirror load, 30 um2 each, so its offset at the input stays near the pair's
XM3 d1 d1 vss vss sg13_lv_nmos w=5u l=6u
XM4 o1 d1 vss vss sg13_lv_nmos w=5u l=6u

* Output cascode with its gate at vss and its well on its source. It holds
* o1 near 0.3 V, close to d1, and opens only for positive output current.
XMC out vss o1 o1 sg13_lv_pmos w=8u l=0.5u ng=2
.ends ea
