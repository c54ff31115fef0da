Window comparator hysteresis from a slow triangle on each bus
.param tstart=100u tramp=100u inside=15m outside=25m
.include ../spice/ldo.sp

* Integrate with backward Euler at trtol 1, in steps of 0.25 us at most.
* With second-order gear, 5 of 90 mismatch samples at the three corners
* stopped on a time step too small as a comparator switched, and backward
* Euler at the default trtol stopped in 7. This setting stopped in none, and
* its figures were within 0.07 mV of gear's.
.options method=gear maxord=1 trtol=1

* ramp the supply, enable the bias once it is up
VDD vdd 0 pwl(0 0 10u {vdd})
VSS vss 0 0

* Drive the enable straight from its source. Fed through 1 kohm, en_core
* was a picosecond node, and the kicks on it stopped the transient at a
* comparator's switching at fast_hot.
VEN en_core 0 pwl(0 0 20u 0 20.001u {vdd})

* reference through its source impedance
VREF vref_src 0 0.3
RREF vref_src vref 10k

* Bias from the core's own block, with its decoupling. It starts well within
* the 100 us ahead of the triangles, and a run with bias_ok low there gives
* no figure.
XBIAS vdd vss vref en_core vbp vbn bias_ok vref_ok bias
XCDP vbp vdd cap_cmim w=30u l=30u
XCDN vbn vss cap_cmim w=20u l=20u
XCOK bias_ok vss cparasitic c=5f
XCVR vref_ok vss cparasitic c=5f

* vref pin and its filter, as in the core
XCVP vref vss cap_cmim w=26u l=26u
XRVF vref vref_f vss rhigh w=0.5u l=68u
XCVF vref_f vss cap_cmim w=20u l=20u

* Drive each bus as the divider does, through 300 kohm (the tap's 0.2 to
* 0.34 Mohm) with the 1 pF speed-up capacitor and the bus wiring. The
* capacitor goes to vss, because the rail's 10 nF holds its far plate.
* Without it the comparator's own kickback moved the bus by 3 mV as it
* tripped, and the output chattered.
* Each triangle runs from 15 mV inside vref to 25 mV outside and back. The
* trip's mismatch sigma is about 2.5 mV on a mean near 12 mV, so 20 mV
* outside would leave some samples that never trip.
VDN dn_src 0 pwl(0 {0.3+inside} {tstart} {0.3+inside} {tstart+tramp} {0.3-outside}
+ {tstart+2*tramp} {0.3+inside})
RDN dn_src fb_dn 300k
XCSD fb_dn vss cap_cmim w=26u l=26u
XCWD fb_dn vss cparasitic c=60f
VUP up_src 0 pwl(0 {0.3-inside} {tstart+2*tramp} {0.3-inside} {tstart+3*tramp} {0.3+outside}
+ {tstart+4*tramp} {0.3-inside})
RUP up_src fb_up 300k
XCSU fb_up vss cap_cmim w=26u l=26u
XCWU fb_up vss cparasitic c=60f

* window comparators, wired as in the feed-forward paths
XCBP vdd vss vref_f fb_dn vbp below ffwd_cmp n1=4 n2=3 nh=1.5
XCBN vdd vss fb_up vref_f vbp above ffwd_cmp n1=4 n2=3 nh=1.5
XCLB below vss cparasitic c=5f
XCLA above vss cparasitic c=5f

* Run the source side's triangle first, then the sink side's. Each
* comparator kicks vref_f as it switches, so the other must not be near its
* own trip at the time. Store only the triangles.
.tran 0.25u {tstart+4*tramp} {tstart}

.control
set wr_singlescale
set wr_vecnames
save vdd vref_f fb_dn fb_up below above bias_ok

* run the triangles
run
let vdd_v = v(vdd)
let vref_v = v(vref_f)
let bus_dn_v = v(fb_dn)
let bus_up_v = v(fb_up)
let below_v = v(below)
let above_v = v(above)
let bias_ok_v = v(bias_ok)
wrdata hysteresis.txt vdd_v bias_ok_v vref_v bus_dn_v bus_up_v below_v above_v
.endc
.end
