.subckt opamp_half in out ibias pd vdd vss rl=19.25u
* power-down
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* pulls the bias line to vdd in power-down so no mirror conducts
xpup ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference for the second input, I x R about 0.1 V
* 4u/0.5u: twice the bias diode's current, for a stiff reference
xmr vlow ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 kohm at the first integrator's bias; rl doubles where the bias is halved
xrr vlow vss vss rppd w=1u l={rl} b=0
* 4 pF holds the reference within 2 mV while the pair's tail jumps at a phase edge,
* and the 20 ns time constant lets it recover well inside p2
xcr vlow vss cap_cmim w=51.6u l=51.6u

* input pair, pmos so the summing node can sit 0.1 V above vss
* 16u/0.5u tail: 8 x the 2u/0.5u bias diode, 80 uA
xmt tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* 30u/0.5u: moderate inversion, gm near 0.6 mS at 40 uA, long enough for gain
xm1 d1 in tail vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=5.1p ad=5.1p ps=34u pd=34u
xm2 x vlow tail vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=5.1p ad=5.1p ps=34u pd=34u
* mirror load: wide and long, so its gate sits low and the pair keeps 0.3 V across it
xm3 d1 d1 vss vss sg13_lv_nmos w=24u l=2u ng=4 as=4.08p ad=4.08p ps=26.7u pd=26.7u
xm4 x d1 vss vss sg13_lv_nmos w=24u l=2u ng=4 as=4.08p ad=4.08p ps=26.7u pd=26.7u

* second stage; its gate level need not track the mirror, since the sampling cancels offset
xm5 out x vss vss sg13_lv_nmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=45.4u pd=45.4u
* 80u/1u: 20 x the bias diode, 200 uA, long for output resistance
xm6 out ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=13.6p ad=13.6p ps=86.8u pd=86.8u

* miller compensation with nulling resistor
* 1 kohm: about 1/gm of the second stage
xrz x xz vss rppd w=1u l=3.85u b=0
* 1.6 pF: unity gain near 50 MHz with the pair's gm
xcc xz out cap_cmim w=32.6u l=32.6u
.ends opamp_half
