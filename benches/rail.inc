* Bench rail, load and buck

* Force the rail through 1 mohm for the edge sweeps. At 1 mohm a device's
* 20 mA moves the rail by 20 uV, so a path that switches at its comparator's
* trip cannot push the rail back across it and every sweep point has a DC
* solution. A transient starts forced, so that its operating point is well
* posed, and the force fades out over 100 ns from trelease.

* Vsw steps through a grid of rail offsets from the set point, 1 mV apart
* from 10 to 45 mV either side and 5 mV apart elsewhere within 100 mV, so that
* the points gather where the edges and the vref comparators lie. The edges
* are interpolated on each device's current, so 1 mV points place them within
* about 0.2 mV, and half the points of a 0.5 mV grid keep CI within its time.
Vsw sw 0 0
Boffset offset 0 V=pwl(v(sw), -48,-100m, -37,-45m, -2,-10m, 2,10m, 37,45m, 48,100m)
Vforce force offset {0.4+0.02*code}
Vgforce gforce 0 PWL(0 1 {trelease} 1 {trelease+100n} 0)
Bforce force out I=1000*v(force,out)*v(gforce)

* rail capacitor
Cout out 0 10n

* load, drawn as v(load_a) amperes
Bload out 0 I=v(load_a)

* buck, a current source following the load with a 10 us first-order lag
Rlag load_a lag 10k
Clag lag 0 1n
Bbuck 0 out I=v(lag)+v(extra_a)
Vextra extra_a 0 0
