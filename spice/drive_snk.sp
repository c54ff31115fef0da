* Sink-side gate drive

* The error amplifier's current enters a diode on gn that mirrors it to MN
* at about 1:1000. The diode is a stack of three minimum-length devices, so
* its short-channel behaviour follows MN's while gn stays near MN's own
* capacitance.
.subckt drive_snk vdd vss gn vbp vbn active

* diode stack, 0.15/0.39 against MN's 80/0.13, 1:1040 at tt
XMD1 gn gn s1 vss sg13_lv_nmos w=0.15u l=0.13u
XMD2 s1 gn s2 vss sg13_lv_nmos w=0.15u l=0.13u
XMD3 s2 gn vss vss sg13_lv_nmos w=0.15u l=0.13u

* Bleed about 25 nA only. The amplifier must supply the bleed before MN
* conducts, and 100 nA moved Vup up by about 8 mV. Inside the window the
* amplifier itself pulls gn low, so leakage needs no larger bleed here.
XMB gn vbn vss vss sg13_lv_nmos w=0.5u l=10u

* activity flag, a replica stack against a 60 nA pull-up
XMR1 sense gn r1 vss sg13_lv_nmos w=0.15u l=0.13u
XMR2 r1 gn r2 vss sg13_lv_nmos w=0.15u l=0.13u
XMR3 r2 gn vss vss sg13_lv_nmos w=0.15u l=0.13u
XMS sense vbp vdd vdd sg13_lv_pmos w=0.5u l=4u
XIV active sense vdd vss sg13g2_inv_1
.ends drive_snk
