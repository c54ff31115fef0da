Bias block bench
.include ../../spice/ldo.sp

* ramp the supplies, the unit loads on their own copy of vdd
VDD vdd 0 pwl(0 0 10u {vdd})
VDL vdl 0 pwl(0 0 10u {vdd})
VSS vss 0 0

* enable through 1 kohm, up at 20 us, down at 100 us
VEN en_src 0 pwl(0 0 20u 0 20.001u {vdd} 100u {vdd} 100.001u 0)
REN en_src en_core 1k

* feed vref from 0.30 V through 10 kohm
VREF vref_set 0 0.3
VSWP vref_src vref_set pwl(0 0 1 0)
RREF vref_src vref 10k

XBIAS vdd vss vref en_core vbp vbn bias_ok vref_ok bias

* load one unit on each output, drains at 0.5 V
XMUP dp vbp vdl vdl sg13_lv_pmos w=1u l=2u
VDP dp 0 0.5
XMUN dn vbn vss vss sg13_lv_nmos w=1u l=2u
VDN dn 0 0.5

* add the gates of the core's mirrors
XCLP vbp vdd cparasitic c=2p
XCLN vbn vss cparasitic c=2p

* load each flag with one logic input
XCOK bias_ok vss cparasitic c=5f
XCVR vref_ok vss cparasitic c=5f

.control
save vdd vbp vbn bias_ok vref_ok vref en_core i(VDD) i(VDP) i(VDN)

* start up, run, then disable
tran 20n 150u
let ip = i(VDP)*1e9
let in = -i(VDN)*1e9
let idd = -i(VDD)*1e6
meas tran m_ip avg ip from=90u to=99u
meas tran m_in avg in from=90u to=99u
meas tran m_idd avg idd from=90u to=99u
meas tran m_ioff avg idd from=140u to=149u
meas tran m_ok find v(bias_ok) at=99u
meas tran m_vok find v(vref_ok) at=99u
meas tran m_vref find v(vref) at=99u
meas tran m_vbp_off find v(vbp) at=149u
meas tran m_vbn_off find v(vbn) at=149u
meas tran m_ok_off find v(bias_ok) at=149u
meas tran m_t_ok when v(bias_ok)=0.6 rise=1
* find the last time either unit is more than 10 percent off
let win = (time gt 20e-6) * (time lt 99e-6)
let offp = abs(ip - m_ip) gt 0.1*m_ip
let offn = abs(in - m_in) gt 0.1*m_in
let tp = vecmax(time*win*offp)
let tn = vecmax(time*win*offn)
let ready = (tp gt tn) ? tp : tn
let ready_us = (ready - 20e-6)*1e6
let ok_us = (m_t_ok - 20e-6)*1e6
meas tran m_ip_ok find ip at=m_t_ok
meas tran m_in_ok find in at=m_t_ok
let ok_pct_p = 100*m_ip_ok/m_ip
let ok_pct_n = 100*m_in_ok/m_in
let ioff = m_ioff*1e3
echo "iunit_p_na = $&m_ip"
echo "iunit_n_na = $&m_in"
echo "idd_ua = $&m_idd"
echo "ready_us = $&ready_us"
echo "bias_ok_us = $&ok_us"
echo "iunit_p_at_ok_pct = $&ok_pct_p"
echo "iunit_n_at_ok_pct = $&ok_pct_n"
echo "bias_ok = $&m_ok"
echo "vref_ok = $&m_vok"
echo "vref_v = $&m_vref"
echo "idd_off_na = $&ioff"
echo "vbp_off = $&m_vbp_off"
echo "vbn_off = $&m_vbn_off"
echo "bias_ok_off = $&m_ok_off"

* count flags on the wrong side of half the supply
let half = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half"
let wrong = (m_ok lt half) + (m_vok lt half) + (m_ok_off gt half)
set flag_errors = "$&wrong"

* hold vref at 0.20 V, then sweep it to 0.40 V with the enable held high
let vfinal = v(vdd)[length(v(vdd))-1]
set vfinal = "$&vfinal"
alter @VEN[pwl] = [ 0 0 20u 0 20.001u $vfinal ]
alter VREF dc = 0.2
alter @VSWP[pwl] = [ 0 0 50u 0 125u 0.2 ]
tran 20n 125u
meas tran m_vok_low find v(vref_ok) at=49u
meas tran m_ok_low find v(bias_ok) at=49u
meas tran m_vok_max max v(vref_ok) from=0 to=49u
meas tran m_t_trip when v(vref_ok)=0.6 rise=1 td=50u
meas tran m_trip find v(vref) at=m_t_trip
echo "vref_ok_low = $&m_vok_low"
echo "vref_ok_low_max = $&m_vok_max"
echo "bias_ok_low_vref = $&m_ok_low"
echo "vref_trip_v = $&m_trip"
let wrong = $flag_errors + (m_vok_max gt $half) + (m_ok_low lt $half)
set flag_errors = "$&wrong"

* float vref
alter VREF dc = 0.3
alter @VSWP[pwl] = [ 0 0 1 0 ]
alter RREF resistance = 1e12
tran 20n 60u
meas tran m_vok_float find v(vref_ok) at=59u
meas tran m_vfloat find v(vref) at=59u
echo "vref_ok_float = $&m_vok_float"
echo "vref_float_v = $&m_vfloat"
let wrong = $flag_errors + (m_vok_float gt $half)
set flag_errors = "$&wrong"

* tie the enable to the supply during the ramp
alter RREF resistance = 10k
alter @VEN[pwl] = [ 0 0 10u $vfinal ]
tran 20n 60u
meas tran m_en_ramp find v(en_core) at=5u
echo "en_at_5us_v = $&m_en_ramp"
let ip = i(VDP)*1e9
let in = -i(VDN)*1e9
meas tran m_ip_ramp avg ip from=50u to=59u
meas tran m_in_ramp avg in from=50u to=59u
meas tran m_ok_ramp find v(bias_ok) at=59u
meas tran m_vok_ramp find v(vref_ok) at=59u
echo "iunit_p_ramp_na = $&m_ip_ramp"
echo "iunit_n_ramp_na = $&m_in_ramp"
echo "bias_ok_ramp = $&m_ok_ramp"
echo "vref_ok_ramp = $&m_vok_ramp"
let wrong = $flag_errors + (m_ok_ramp lt $half) + (m_vok_ramp lt $half)
echo "flag_errors = $&wrong"
.endc
.end
