* Window edges from each device's own current, written to {$table}.txt

* Sweep again on a grid half a step over when the sweep stops early. Where
* an activity flag sits halfway through its switching, Newton can fail to
* reach the point from either side, because the kit's MOS model limits no
* step. The shifted grid steps past it.
setplot const
let sweep_points = 0
dc Vsw -83 83 1
let sweep_points = length(v(sw))
if sweep_points < 167
  echo "edge sweep stopped after $&sweep_points points, sweeping again half a step over"
  dc Vsw -82.5 82.5 1
end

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
