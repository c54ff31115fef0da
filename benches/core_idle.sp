Core idle current with both buses held 10 mV inside the window
.param vset=0.55
* Hold fb_dn 10 mV above vref and fb_up 10 mV below it, so that neither
* amplifier nor detector has cause to act, with the rail at the set point.

* supplies, the output devices on their own pins
Vdd vdd 0 {vdd}
Vmp vdd vddp 0
Vmn vssp 0 0

* reference through its source impedance
Vref vref_src 0 0.3
Rref vref_src vref 10k

* buses through the divider's order of impedance
Vdn dn_src 0 0.31
Rdn dn_src fb_dn 100k
Vup up_src 0 0.29
Rup up_src fb_up 100k

* rail held at the set point
Vout out 0 {vset}

* enable at 1 us and release at 20 us through 1 kohm with 1 ns edges
Ven en_src 0 PWL(0 0 1u 0 1.001u {vdd})
Ren en_src en_core 1k
Vrl rl_src 0 PWL(0 0 20u 0 20.001u {vdd})
Rrl rl_src release 1k

* one logic input on each flag
XCOK bias_ok 0 cparasitic c=5f
XCVR vref_ok 0 cparasitic c=5f

XDUT vdd vddp 0 vssp out vref fb_dn fb_up en_core release bias_ok vref_ok ldo_core

.control
save i(Vdd) i(Vmp) i(Vout) v(bias_ok) v(vref_ok)
tran 20n 60u
meas tran supply_a avg i(Vdd) from=50u to=60u
meas tran rail_a avg i(Vout) from=50u to=60u
meas tran bias_ok_v find v(bias_ok) at=60u
meas tran vref_ok_v find v(vref_ok) at=60u
let iq_core_ua = -supply_a * 1e6
let rail_ua = rail_a * 1e6
print iq_core_ua rail_ua bias_ok_v vref_ok_v
.endc
.end
