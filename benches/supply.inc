* Bench supplies and pins

* supplies, with the output devices' own pins for their currents
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd})
Vmp vdd vddp 0
Vmn vssp 0 0

* reference through its source impedance
Vref vref_src 0 {vref_v}
Rref vref_src vref 10k

* enable and code through 1 kohm with 1 ns edges
Ven en_src 0 PWL(0 {vdd*en0} {ten} {vdd*en0} {ten+1n} {vdd})
Ren en_src en 1k
Vc0 c0_src 0 {vdd*(code-2*floor(code/2))}
Vc1 c1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3_src 0 {vdd*floor(code/8)}
Rc0 c0_src code0 1k
Rc1 c1_src code1 1k
Rc2 c2_src code2 1k
Rc3 c3_src code3 1k
