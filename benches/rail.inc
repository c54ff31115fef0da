* Bench rail, load and buck

* Force the rail through rforce for the edge sweeps (sweep Vsw around the
* set point), then raise rforce to leave the rail to the regulator.
Vsw sw 0 0
Vforce force sw {0.4+0.02*code}
Rforce force out {rforce}

* rail capacitor
Cout out 0 10n

* load, drawn as v(load_a) amperes
Bload out 0 I=v(load_a)

* buck, a current source following the load with a 10 us first-order lag
Rlag load_a lag 10k
Clag lag 0 1n
Bbuck 0 out I=v(lag)+v(extra_a)
Vextra extra_a 0 0
