* Started bias reference

* Start the DC operating points near the started reference. From the stepping
* alone, the first point of the edge sweeps failed at random over corners and
* codes, while the self-biased reference sought its state. These are only
* starting values: the start-up bench shows the reference starting by itself.
.nodeset v(xdut.xcore.vbp)=0.75 v(xdut.xcore.vbn)=0.55

* Start both feed-forward latches reset, as the enable sequence leaves them.
* A latch's fired state is also a DC solution, which the operating point
* found at slow_cold, code 15, in the step-down deck, so the path began fired
* and released 1.4 us later, before any load edge.
.nodeset v(xdut.xcore.fire_src)=0 v(xdut.xcore.fire_snk)=0
