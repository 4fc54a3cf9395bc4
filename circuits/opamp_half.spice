.subckt opamp_half in out ref ibias pd vdd vss rl=19.25u
* power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pulls the bias line to vdd in power-down so no mirror conducts
xpup ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference for the second input, I x R about 0.1 V
* The two halves of an integrator join their references at the ref port, so that the reference's
* noise and its kicks from the tails are common mode and leave the differential state.
* The reference source takes its gate through a filter of about 200 ns, because the bias line dips by
* several mV when both outputs step and an unfiltered reference follows it well into p2.
xrf ibias pdb bq vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcf vdd bq vdd vdd sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpuf bq pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4u/0.5u: twice the bias diode's current, for a stiff reference
xmr ref bq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 kohm at the first integrator's bias; rl doubles where the bias is halved
xrr ref vss vss rppd w=1u l={rl} b=0
* 1 pF: the pair's tail kicks the reference at each phase edge, and 5 ns lets it recover early in p2
xcr ref vss cap_cmim w=25.8u l=25.8u

* input pair, pmos so the summing node can sit 0.1 V above vss
* 16u/0.5u tail: 8 x the 2u/0.5u bias diode, 80 uA
xmt tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 30u/0.5u: moderate inversion, gm near 0.6 mS at 40 uA, long enough for gain
xm1 d1 in tail vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xm2 x ref tail vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* mirror load: wide and long, so its gate sits low and the pair keeps 0.3 V across it
xm3 d1 d1 vss vss sg13_lv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
xm4 x d1 vss vss sg13_lv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* second stage; its gate level need not track the mirror, since the sampling cancels offset
xm5 out x vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 80u/1u: 20 x the bias diode, 200 uA, long for output resistance
xm6 out ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* miller compensation with nulling resistor
* 2 kohm places the zero near the output pole, for 60 degrees at ff
xrz x xz vss rppd w=1u l=7.7u b=0
* 1 pF: unity loop gain at 33 to 37 MHz in the first integrator
xcc xz out cap_cmim w=25.8u l=25.8u
.ends opamp_half
