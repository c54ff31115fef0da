* Started bias reference

* Start the DC operating points near the started reference. From the stepping
* alone, the first point of the edge sweeps failed at random over corners and
* codes, while the self-biased reference sought its state. These are only
* starting values: the start-up bench shows the reference starting by itself.
.nodeset v(xdut.xcore.vbp)=0.75 v(xdut.xcore.vbn)=0.55
