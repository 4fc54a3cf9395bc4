.subckt reset_network sump sumn outp outn p1 p1b p2 p2b hold holdb vrefp vrefn vdd vss
+ wf=73u wc=25.8u
* p1 is the reset phase of the integrator served, p2 its integrating phase.
* wf sets each floating capacitor, wc each common-mode capacitor.

* floating source a, in the loop in reset, refreshed to vrefp - vss while integrating
xfap fatp fabp cap_cmim w={wf} l={wf}
xfan fatn fabn cap_cmim w={wf} l={wf}
* 16u pmos: 400 ohm at the reset level, 0.9 V of gate drive
xlatp outp p1b fatp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xlatn outn p1b fatn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 8u nmos on the summing node: 300 ohm, small enough for its charge injection
xlabp sump p1 fabp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlabn sumn p1 fabn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* refresh switches have most of a phase, so they stay small
xratp fatp p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xratn fatn p2b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrabp fabp p2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrabn fabn p2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* floating source b, in the loop only while integrating under hold, refreshed in reset
* so that one floating capacitor is always refreshed, also when both phases reset
xfbp fbtp fbbp cap_cmim w={wf} l={wf}
xfbn fbtn fbbn cap_cmim w={wf} l={wf}
* series pairs make the and of the integrating phase and hold without logic gates
xlbtp1 outp p2b lbtp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xlbtp2 lbtp holdb fbtp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xlbtn1 outn p2b lbtn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xlbtn2 lbtn holdb fbtn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xlbbp1 sump p2 lbbp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlbbp2 lbbp hold fbbp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlbbn1 sumn p2 lbbn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlbbn2 lbbn hold fbbn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrbtp fbtp p1b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrbtn fbtn p1b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrbbp fbbp p1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbbn fbbn p1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* capacitive common-mode feedback
* each summing node takes one capacitor from its own output, refreshed to vrefp in reset, and one
* from the other output, refreshed to vrefn. The differential charges cancel and only the common
* mode leaks, towards about 2 Vsum + Vf - (vrefp + vrefn)/2.
xcop outp cop cap_cmim w={wc} l={wc}
xcxp outn cxp cap_cmim w={wc} l={wc}
xcon outn con cap_cmim w={wc} l={wc}
xcxn outp cxn cap_cmim w={wc} l={wc}
* 2u nmos onto the summing node while integrating
xscop cop p2 sump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscxp cxp p2 sump vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscon con p2 sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscxn cxn p2 sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u refresh switches, pmos to vrefp and nmos to vrefn
xrcop cop p1b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcon con p1b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcxp cxp p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcxn cxn p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends reset_network
