* Bench rail, load and buck

* Force the rail through 1 ohm for the edge sweeps (sweep Vsw around the
* set point). A transient starts forced, so that its operating point is well
* posed, and the force fades out over 100 ns from trelease.
Vsw sw 0 0
Vforce force sw {0.4+0.02*code}
Vgforce gforce 0 PWL(0 1 {trelease} 1 {trelease+100n} 0)
Bforce force out I=v(force,out)*v(gforce)

* rail capacitor
Cout out 0 10n

* load, drawn as v(load_a) amperes
Bload out 0 I=v(load_a)

* buck, a current source following the load with a 10 us first-order lag
Rlag load_a lag 10k
Clag lag 0 1n
Bbuck 0 out I=v(lag)+v(extra_a)
Vextra extra_a 0 0
