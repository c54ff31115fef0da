* Rail, set point, supply, device currents and vref comparators of one sweep
let rail_v = v(out)
let vset_v = v(force) - v(offset)
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let below_v = v(xdut.xcore.xffp.below)
let above_v = v(xdut.xcore.xffn.above)
wrdata {$table}.txt rail_v vset_v vdd_v mp_a mn_a below_v above_v
