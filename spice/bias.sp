* Bias reference
.subckt bias vdd vss vref en_core vbp vbn bias_ok vref_ok

* invert the enable
XMEP en_b en_core vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMEN en_b en_core vss vss sg13_lv_nmos w=0.3u l=0.13u

* set I = VGS(M1) / R
* stacks of two w=1u l=2u units run the core at half the unit current
XMP1A vbp vbp p1 vdd sg13_lv_pmos w=1u l=2u
XMP1B p1 vbp vdd vdd sg13_lv_pmos w=1u l=2u
XMP2A gate2 vbp p2 vdd sg13_lv_pmos w=1u l=2u
XMP2B p2 vbp vdd vdd sg13_lv_pmos w=1u l=2u
XM1A gate2 sense n1 vss sg13_lv_nmos w=1u l=2u
XM1B n1 sense vss vss sg13_lv_nmos w=1u l=2u
XM2 drain2 gate2 sense vss sg13_lv_nmos w=2u l=2u
* series switch cuts the hot leakage of M2 while disabled
XM2E vbp en_core drain2 vss sg13_lv_nmos w=1u l=0.5u

* set the core current, 1.9 Mohm in all for 125 nA
XR sense vss vss rhigh w=0.5u l=630u

* feed the vbn diode from its own leg
XMP3A vbn vbp p3 vdd sg13_lv_pmos w=1u l=2u
XMP3B p3 vbp vdd vdd sg13_lv_pmos w=1u l=2u
* 1.2u wide because the units run at 0.5 V drain, where DIBL adds 20 percent
XMNDA vbn vbn n3 vss sg13_lv_nmos w=1.2u l=2u
XMNDB n3 vbn vss vss sg13_lv_nmos w=1.2u l=2u

* clamp everything off while disabled
XMCP vbp en_core vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMCN vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMCG gate2 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* latch the start-up request
* start is held high until the resistor voltage shows about half the design
* current, then the latch turns its own pull-up off and draws nothing.
XMSR start en_core vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMSP start start_b vdd vdd sg13_lv_pmos w=0.15u l=10u
XMSD start sense start_s vss sg13_lv_nmos w=4u l=1u
XMSE start_s en_core vss vss sg13_lv_nmos w=1u l=0.5u
XMSIP start_b start vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMSIN start_b start vss vss sg13_lv_nmos w=0.3u l=0.13u
* preset the latch while the supply ramps
XCSU vdd start cap_cmim w=5u l=5u
XCSD start_b vss cap_cmim w=5u l=5u

* pull vbp down while starting
* keep the pull weak to limit the overshoot of every mirror in the core
XMKU vbp start kick vss sg13_lv_nmos w=0.15u l=4u
XMKE kick en_core vss vss sg13_lv_nmos w=0.3u l=0.13u

* flag a started reference
* an eighth-unit pull-up against a half unit on the resistor voltage in
* series with a quarter unit on vbn, so that vbn must have come up too
XMFP flag vbp vdd vdd sg13_lv_pmos w=0.5u l=8u
XMFS flag start_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMFN flag sense fn vss sg13_lv_nmos w=1u l=4u
XMFV fn vbn vss vss sg13_lv_nmos w=0.5u l=4u
XMOP bias_ok flag vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMON bias_ok flag vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull vref down, 33 nA or 0.3 mV through 10 kohm
XMPD vref vbn vss vss sg13_lv_nmos w=0.5u l=16u

* divide the supply for the vref_ok threshold
* A resistor ratio puts the threshold at 10/48 of vdd, 0.225 to 0.275 V over
* the supply range, midway between the 0.20 V that must be refused and the
* 0.30 V that must be accepted. 9.1 Mohm in all for 130 nA.
XMDS divider en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XRDH divider threshold vss rhigh w=0.5u l=2394u
XRDL threshold vss vss rhigh w=0.5u l=630u

* compare vref with the threshold
XMCT tail vbp vdd vdd sg13_lv_pmos w=1u l=8u
* Isolate the pair from the pin with 200 kohm and 0.3 pF. Its kickback
* at feed-forward events stalled transients at the pin.
XRVS vref vref_s vss rhigh w=0.5u l=68u
XCVS vref_s vss cap_cmim w=14u l=14u
* 16 um2 pair and 24 um2 loads for a few millivolts of offset
* The loads are long so that their drains stay above 100 mV, where the
* mirror keeps its gain, even with fast devices hot on a halved tail.
XMI1 cmp vref_s tail tail sg13_lv_pmos w=4u l=4u ng=2
XMI2 cmd threshold tail tail sg13_lv_pmos w=4u l=4u ng=2
XMLD cmd cmd vss vss sg13_lv_nmos w=2u l=12u ng=2
XMLO cmp cmd vss vss sg13_lv_nmos w=2u l=12u ng=2

* gain up and buffer, held low until the reference has started
XMGP above vbp vdd vdd sg13_lv_pmos w=0.5u l=8u
* same W/L as the loads, so that it trips where the pair balances
XMGN above cmp vss vss sg13_lv_nmos w=1u l=6u
XMGD above flag vss vss sg13_lv_nmos w=0.3u l=0.13u
XMBP ok_b above vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMBN ok_b above vss vss sg13_lv_nmos w=0.3u l=0.13u
XMVP vref_ok ok_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMVN vref_ok ok_b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias
