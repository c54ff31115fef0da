* Window edges from each device's own current, written to {$table}.txt

* The deck sets edge_reach, the last grid point of each half: 48 (100 mV)
* where the vref comparators' trips are wanted too, 29 (37 mV) where only the
* edges are. Beyond its trip a path's latch can hold its fired DC state, and
* the sweep failed there at fast_hot, code 15.

* Sweep outward from the set point, first down to the source edge and then up
* to the sink edge. At the set point both paths are idle and every latch has
* exactly one DC state, while at either end of the grid the path's latch can
* also hold its fired state. Each loop then only turns on along its sweep.
* Swept up from the bottom, the source loop turned off on the way, and at
* slow_cold, code 15, Newton found no solution one point past the edge, where
* its amplifier leaves the diode node to the bleed.
dc Vsw 0 -$edge_reach -1
.include edges_table.inc
meas dc sw_dn find v(sw) when i(Vmp)=10u rise=1
set sw_dn_v = $&sw_dn

* Sink half, appended to the same table. Start it at the set point again,
* where the source half's operating point converged, because a cold start
* one point further out failed at random over corners and samples.
dc Vsw 0 $edge_reach 1
set appendwrite
unset wr_vecnames
.include edges_table.inc
unset appendwrite
set wr_vecnames
meas dc sw_up find v(sw) when i(Vmn)=10u rise=1
let sw_dn = $sw_dn_v
