feedback divider block bench
.include ../../spice/ldo.sp

.param code=0
.param enable=1
.param vset={0.40+0.02*code}
.param vstep=0.02

* supply and rail
VDD vdd 0 {vdd}
VOUT out 0 dc {vset} pwl(0 {vset} 100n {vset} 101n {vset-vstep} 1.5u {vset-vstep} 1.501u {vset})

* code and enable through 1 kohm
VSEL0 sel0_in 0 {vdd*(code==0)}
VSEL1 sel1_in 0 {vdd*(code==1)}
VSEL2 sel2_in 0 {vdd*(code==2)}
VSEL3 sel3_in 0 {vdd*(code==3)}
VSEL4 sel4_in 0 {vdd*(code==4)}
VSEL5 sel5_in 0 {vdd*(code==5)}
VSEL6 sel6_in 0 {vdd*(code==6)}
VSEL7 sel7_in 0 {vdd*(code==7)}
VSEL8 sel8_in 0 {vdd*(code==8)}
VSEL9 sel9_in 0 {vdd*(code==9)}
VSEL10 sel10_in 0 {vdd*(code==10)}
VSEL11 sel11_in 0 {vdd*(code==11)}
VSEL12 sel12_in 0 {vdd*(code==12)}
VSEL13 sel13_in 0 {vdd*(code==13)}
VSEL14 sel14_in 0 {vdd*(code==14)}
VSEL15 sel15_in 0 {vdd*(code==15)}
VSELB0 selb0_in 0 {vdd*(code!=0)}
VSELB1 selb1_in 0 {vdd*(code!=1)}
VSELB2 selb2_in 0 {vdd*(code!=2)}
VSELB3 selb3_in 0 {vdd*(code!=3)}
VSELB4 selb4_in 0 {vdd*(code!=4)}
VSELB5 selb5_in 0 {vdd*(code!=5)}
VSELB6 selb6_in 0 {vdd*(code!=6)}
VSELB7 selb7_in 0 {vdd*(code!=7)}
VSELB8 selb8_in 0 {vdd*(code!=8)}
VSELB9 selb9_in 0 {vdd*(code!=9)}
VSELB10 selb10_in 0 {vdd*(code!=10)}
VSELB11 selb11_in 0 {vdd*(code!=11)}
VSELB12 selb12_in 0 {vdd*(code!=12)}
VSELB13 selb13_in 0 {vdd*(code!=13)}
VSELB14 selb14_in 0 {vdd*(code!=14)}
VSELB15 selb15_in 0 {vdd*(code!=15)}
RSEL0 sel0_in sel0 1k
RSEL1 sel1_in sel1 1k
RSEL2 sel2_in sel2 1k
RSEL3 sel3_in sel3 1k
RSEL4 sel4_in sel4 1k
RSEL5 sel5_in sel5 1k
RSEL6 sel6_in sel6 1k
RSEL7 sel7_in sel7 1k
RSEL8 sel8_in sel8 1k
RSEL9 sel9_in sel9 1k
RSEL10 sel10_in sel10 1k
RSEL11 sel11_in sel11 1k
RSEL12 sel12_in sel12 1k
RSEL13 sel13_in sel13 1k
RSEL14 sel14_in sel14 1k
RSEL15 sel15_in sel15 1k
RSELB0 selb0_in selb0 1k
RSELB1 selb1_in selb1 1k
RSELB2 selb2_in selb2 1k
RSELB3 selb3_in selb3 1k
RSELB4 selb4_in selb4 1k
RSELB5 selb5_in selb5 1k
RSELB6 selb6_in selb6 1k
RSELB7 selb7_in selb7 1k
RSELB8 selb8_in selb8 1k
RSELB9 selb9_in selb9 1k
RSELB10 selb10_in selb10 1k
RSELB11 selb11_in selb11 1k
RSELB12 selb12_in selb12 1k
RSELB13 selb13_in selb13 1k
RSELB14 selb14_in selb14 1k
RSELB15 selb15_in selb15 1k
VEN en_in 0 {vdd*enable}
VENB en_b_in 0 {vdd*(1-enable)}
REN en_in en 1k
RENB en_b_in en_b 1k

* divider
XDAC vdd 0 out fb_dn fb_up
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ en en_b ldo_dac

* amplifier and detector gates with their wiring on each bus
CLD fb_dn 0 150f
CLU fb_up 0 150f

.control
set noaskquit

* tap errors at both edges of every code
set dn_worst = 0
set up_worst = 0
let c = 0
while c < 16
  alterparam code = $&c
  reset
  let vdown = 0.375 + 0.02*c
  let vup = vdown + 0.05
  alter vout dc = $&vdown
  op
  let dn_err = (v(fb_dn) - 0.30)*vdown/0.30*1000
  set dn_err = $&dn_err
  alter vout dc = $&vup
  op
  let up_err = (v(fb_up) - 0.30)*vup/0.30*1000
  set up_err = $&up_err
  echo code $&c dn_err_mv $dn_err up_err_mv $up_err
  if abs($dn_err) > abs($dn_worst)
    set dn_worst = $dn_err
  end
  if abs($up_err) > abs($up_worst)
    set up_worst = $up_err
  end
  let c = c + 1
end
echo dn_err_mv_max = $dn_worst
echo up_err_mv_max = $up_worst

* string current at code 15, rail at its set point
alterparam code = 15
reset
op
let istring = -i(vout)*1e6
echo istring_ua = $&istring

* bus step ratio 10 ns after a 20 mV rail edge
set ratio_worst = 1
foreach code 0 15
  alterparam code = $code
  reset
  tran 0.1n 1.6u 0 0.5n
  linearize v(out) v(fb_dn) v(fb_up)
  let before = floor(99n/0.1n + 0.5)
  let after = floor(111n/0.1n + 0.5)
  let back = floor(1.499u/0.1n + 0.5)
  let settled = floor(1.511u/0.1n + 0.5)
  let fall = v(out)[after] - v(out)[before]
  let rise = v(out)[settled] - v(out)[back]
  let dn_fall = (v(fb_dn)[after] - v(fb_dn)[before])/fall
  let dn_rise = (v(fb_dn)[settled] - v(fb_dn)[back])/rise
  let up_fall = (v(fb_up)[after] - v(fb_up)[before])/fall
  let up_rise = (v(fb_up)[settled] - v(fb_up)[back])/rise
  echo code $code ratio dn $&dn_fall $&dn_rise up $&up_fall $&up_rise
  let low = dn_fall
  foreach name dn_rise up_fall up_rise
    if $name < low
      let low = $name
    end
  end
  if low < $ratio_worst
    set ratio_worst = $&low
  end
end
echo ratio_fast_min = $ratio_worst

* disabled, every sel low, rail at the top edge
alterparam code = -1
alterparam enable = 0
reset
alter vout dc = 0.725
op
let istring_off = @n.xdac.xmb1.nsg13_lv_nmos[ids]*1e9
let iout_off = -i(vout)*1e9
let bus_off = max(abs(v(fb_dn)), abs(v(fb_up)))*1000
echo istring_off_na = $&istring_off
echo iout_off_na = $&iout_off
echo bus_off_mv = $&bus_off
.endc

.end
