.subckt integrator2 inp inn outp outn vrefp vrefn p1 p1b p2 p2b d2 d2b hold holdb ibias pd vdd vss
* bias line, 10 uA in, 40 uA in the line diode
* the 4x line current keeps the line within a few mV when the outputs step, at a 2.5 ns recovery
xdb ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm nb ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xbn1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2 bline nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* line diode at the density of the input diode, so each opamp half draws about 150 uA
xbd bline bline vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Cs2 0.5 pF from the first integrator's output, charge moved when A1 resets
xcsp inp sp cap_cmim w=18.3u l=18.3u
xcsn inn sn cap_cmim w=18.3u l=18.3u

* dac2, 0.25 pF stepped by +-0.5 V at the start of p1, from the latch held in p1
xcdp dp sp cap_cmim w=12.9u l=12.9u
xcdn dn sn cap_cmim w=12.9u l=12.9u
xdap1 dp d2b p1 p1b vrefp vrefn vdd vss dac_branch
xdap2 dp d2 p2 p2b vrefp vrefn vdd vss dac_branch
xdan1 dn d2 p1 p1b vrefp vrefn vdd vss dac_branch
xdan2 dn d2b p2 p2b vrefp vrefn vdd vss dac_branch

* opamp halves, reference resistor doubled for the halved current
xap sp outp ref bline pd vdd vss opamp_half rl=38.5u
xan sn outn ref bline pd vdd vss opamp_half rl=38.5u
xwsp sp vss cparasitic c=40f
xwsn sn vss cparasitic c=40f
xwop outp vss cparasitic c=80f
xwon outn vss cparasitic c=80f

* Ci2 1 pF: Cs2/Ci2 = b2 = 0.5 and 2 Cdac2/Ci2 = a2 = 0.5
xcip outp cip cap_cmim w=25.8u l=25.8u
xcin outn cin cap_cmim w=25.8u l=25.8u
xsip cip p1 sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsin cin p1 sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclp cip hold sp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcln cin hold sn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset network in p2: 5 pF floating capacitors, 1 pF of common-mode capacitance
xrn sp sn outp outn p2 p2b p1 p1b hold holdb vrefp vrefn vdd vss reset_network wf=57.7u wc=18.3u

* dc shift: 0.4 pF stepped from vrefp to vrefn in p1 returns the common-mode charge
* that Cs2 takes when the first integrator steps from its output to its reset level
xcdcp hp sp cap_cmim w=16.3u l=16.3u
xcdcn hn sn cap_cmim w=16.3u l=16.3u
xhpp hp p2b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhpn hn p2b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhnp hp p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhnn hn p1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integrator2
