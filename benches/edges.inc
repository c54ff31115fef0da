* Window edges from each device's own current, written to {$table}.txt
dc Vsw -83 83 1
let rail_v = v(out)
let vset_v = v(force) - v(offset)
let vdd_v = v(vdd)
let mp_a = i(Vmp)
let mn_a = i(Vmn)
let below_v = v(xdut.xcore.xffp.below)
let above_v = v(xdut.xcore.xffn.above)
wrdata {$table}.txt rail_v vset_v vdd_v mp_a mn_a below_v above_v
meas dc sw_dn find v(sw) when i(Vmp)=10u fall=last
meas dc sw_up find v(sw) when i(Vmn)=10u rise=1
