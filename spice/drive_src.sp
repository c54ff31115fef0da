* Source-side gate drive

* The error amplifier's current enters an NMOS diode, is mirrored 1:5 and
* pulls gp down through a PMOS diode that shares gp with MP at 1:300.
.subckt drive_src vdd vss in gp vbp vbn active

* NMOS mirror 1:5, L=0.5u keeps the in node near 80 fF for a fast pole
XMD in in vss vss sg13_lv_nmos w=1u l=0.5u
XMO gp in vss vss sg13_lv_nmos w=5u l=0.5u ng=5

* PMOS diode, one 0.8 um finger against MP's 240 um
XMP gp gp vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* bleed, about 100 nA so that 85 C leakage on gp cannot turn MP on
XMB gp vbp vdd vdd sg13_lv_pmos w=1u l=5u

* activity flag, set when MP carries more than about 20 uA
XMR sense gp vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMS sense vbn vss vss sg13_lv_nmos w=0.5u l=4u
XBF active sense vdd vss sg13g2_buf_1
.ends drive_src
