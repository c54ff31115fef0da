* Sink-side gate drive

* The error amplifier's current and the feed-forward buffer's current enter
* NMOS diodes that are folded through a PMOS mirror into gn, so that both
* amplifiers' outputs stay near 0.4 V while gn rises to MN's 10 mA level.
* The diode on gn is a stack of three minimum-length devices, so its
* short-channel behaviour follows MN's while gn stays near MN's own
* capacitance.
.subckt drive_snk vdd vss in drive gn vbp vbn fire off active

* linear path, diode and 1:1 mirror into the fold, stacks for low leakage
XMD1 in in d1 vss sg13_lv_nmos w=1u l=0.13u
XMD2 d1 in vss vss sg13_lv_nmos w=1u l=0.13u
XMO1 fold in o1 vss sg13_lv_nmos w=1u l=0.13u
XMO2 o1 in vss vss sg13_lv_nmos w=1u l=0.13u
XMBI in vbn vss vss sg13_lv_nmos w=0.3u l=30u

* switch the diode and the fold off with the path's switch-off pulse
XMOFF in off vss vss sg13_lv_nmos w=1u l=0.13u
XIOFF off_b off vdd vss sg13g2_inv_1
XMFOFF fold off_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* feed-forward path, diode and 4:3 mirror into the fold
XMDF drive drive vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMOF fold drive f1 vss sg13_lv_nmos w=3u l=0.5u ng=2
XMSW f1 fire vss vss sg13_lv_nmos w=2u l=0.13u

* PMOS fold 1:2 into gn, short for a fast pole at 0.1 mA
XMPD fold fold vdd vdd sg13_lv_pmos w=3u l=0.3u
XMPO gn fold vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2

* Hold the fold at vdd, about 4 nA, against the NMOS mirrors' leakage.
XMBF fold vbp vdd vdd sg13_lv_pmos w=0.3u l=40u

* diode stack, 0.15/0.39 against MN's 80/0.13, 1:1040 at tt
XMG1 gn gn s1 vss sg13_lv_nmos w=0.15u l=0.13u
XMG2 s1 gn s2 vss sg13_lv_nmos w=0.15u l=0.13u
XMG3 s2 gn vss vss sg13_lv_nmos w=0.15u l=0.13u

* Low-current diode, limited to about 270 nA. In weak inversion MN runs at
* up to 6600 times the stack's current (slow_cold), so at 0.1 mA the stack
* alone put gn's pole below the loop's crossover. This diode carries most of
* gn's current up to about 0.2 mA, then its limit saturates and the stack
* sets MN's current as before. It also takes the fold's leakage at fast_hot,
* so the bleed below can stay small.
XMX gn gn lim vss sg13_lv_nmos w=0.3u l=0.13u
XML1 lim vbn l1 vss sg13_lv_nmos w=2.4u l=2u
XML2 l1 vbn vss vss sg13_lv_nmos w=2.4u l=2u

* bleed, about 18 nA
XMB gn vbn vss vss sg13_lv_nmos w=0.5u l=40u

* Activity flag, set when MN carries more than about 20 uA: a 1:20 replica
* against 1 uA, so the flag falls within tens of ns of MN. The pull-up draws
* nothing while MN is off.
XMR sense gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMS sense vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XIV active sense vdd vss sg13g2_inv_1
.ends drive_snk
