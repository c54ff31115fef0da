Window edges at every code
.param code=0 ten=1n en0=1 trelease=1 ramp=0 tramp=1n vref_v=0.3
.include ../spice/ldo.sp
.include supply.inc
.include rail.inc
Vload load_a 0 0
XDUT vdd vddp 0 vssp out vref en code0 code1 code2 code3 ldo

.control
set wr_singlescale
set wr_vecnames
let vhigh = @Vdd[dc]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * set the code pins and centre the sweep on the set point
  setplot const
  let v0 = vhigh*($c - 2*floor($c/2))
  let v1 = vhigh*(floor($c/2) - 2*floor($c/4))
  let v2 = vhigh*(floor($c/4) - 2*floor($c/8))
  let v3 = vhigh*floor($c/8)
  let vset = 0.4 + 0.02*$c
  alter Vc0 dc = $&v0
  alter Vc1 dc = $&v1
  alter Vc2 dc = $&v2
  alter Vc3 dc = $&v3
  alter Vforce dc = $&vset
  dc Vsw -0.06 0.06 0.5m
  let rail_v = v(out)
  let reg_a = i(Vsw)
  wrdata codes_$c.txt rail_v reg_a
end
.endc
.end
