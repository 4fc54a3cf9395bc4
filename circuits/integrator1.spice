.subckt integrator1 inp inn outp outn vrefp vrefn p1 p1b p2 p2b d1 d1b hold holdb ibias pd vdd vss
* bias line, 10 uA in, 40 uA in the line diode
* the 4x line current keeps the line within a few mV when the outputs step, at a 2.5 ns recovery
xdb ibias ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm nb ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xbn1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2 bline nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* line diode at the density of the input diode, so each opamp half draws 300 uA
xbd bline bline vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* input branch
* 5 kohm: (1k source + Rin)(Cs1 + wiring) near 7 ns, so the sample settles in p1
xrinp inp ap vss rppd w=2u l=38.5u b=0
xrinn inn an vss rppd w=2u l=38.5u b=0
* Cs1 1 pF, shared by input and dac1 so that b1 equals a1
xcsp ap sp cap_cmim w=25.8u l=25.8u
xcsn an sn cap_cmim w=25.8u l=25.8u
xdacp ap d1b p2 p2b vrefp vrefn vdd vss dac_branch
xdacn an d1 p2 p2b vrefp vrefn vdd vss dac_branch

* opamp halves
xap sp outp ref bline pd vdd vss opamp_half
xan sn outn ref bline pd vdd vss opamp_half

* Ci1 4 pF, Cs1/Ci1 = a1 = 0.25; the output plate stays on the output
xcip outp cip cap_cmim w=51.6u l=51.6u
xcin outn cin cap_cmim w=51.6u l=51.6u
* Ci switch on the summing node, 4u nmos with 0.9 V of drive
xsip cip p2 sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsin cin p2 sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Ci clear: under hold Ci stays across the reset loop and holds the floating-source charge
xclp cip hold sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln cin hold sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset network: 8 pF floating capacitors, 2 pF of common-mode capacitance on each summing node
xrn sp sn outp outn p1 p1b p2 p2b hold holdb vrefp vrefn vdd vss reset_network wf=73u wc=25.8u
.ends integrator1
