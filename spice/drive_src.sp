* Source-side gate drive

* The error amplifier's current enters an NMOS diode and the feed-forward
* buffer's current a second one. Both are mirrored onto gp, which a PMOS
* diode shares with MP at about 1:300.
.subckt drive_src vdd vss in drive gp vbp vbn fire off active

* Linear path, diode and 1:8 mirror, each a stack of two minimum-length
* devices. With MP's 1:300 the amplifier holds 2 mA at slow_cold, code 15,
* on 58 percent of its tail, where 1:5 needed 83 percent. At
* 85 C a single 5u/0.5u device leaks 60 nA with its gate at vss, and the
* stack about a tenth of that.
XMD1 in in d1 vss sg13_lv_nmos w=1u l=0.13u
XMD2 d1 in vss vss sg13_lv_nmos w=1u l=0.13u
XMO1 gp in o1 vss sg13_lv_nmos w=8u l=0.13u ng=8
XMO2 o1 in vss vss sg13_lv_nmos w=8u l=0.13u ng=8

* Pull the diode to vss, about 10 nA. The amplifier's cascode leaves it
* floating inside the window, and at 85 C a diode left at 50 mV drives the
* mirror to several hundred nA.
XMBI in vbn vss vss sg13_lv_nmos w=0.3u l=30u

* switch the diode off with the path's switch-off pulse
XMOFF in off vss vss sg13_lv_nmos w=1u l=0.13u

* Feed-forward path, diode sized for 10 uA below 0.6 V. The 1:4 mirror
* reads about 1:5.4 at gp's drain voltage.
XMDF drive drive vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMOF gp drive f1 vss sg13_lv_nmos w=16u l=0.5u ng=8

* open the mirror while idle, because its 16 um leak 200 nA at 85 C
XMSW f1 fire vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* PMOS diode, one 0.8 um finger against MP's 240 um
XMP gp gp vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* bleed, about 100 nA, so that leakage of both mirrors cannot turn MP on
XMB gp vbp vdd vdd sg13_lv_pmos w=1u l=5u

* Activity flag, set when MP carries more than about 20 uA: a 1:20 replica
* against 1 uA, so the flag falls within tens of ns of MP. The sink draws
* nothing while MP is off.
XMR sense gp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMS sense vbn vss vss sg13_lv_nmos w=4.8u l=2u ng=2
XBF active sense vdd vss sg13g2_buf_1
.ends drive_src
