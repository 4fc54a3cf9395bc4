input-referred noise of the opamp halves of both integrators, outputs at their common modes
* Each half sits in a dc loop that puts its output at the level under test, through 1 Gohm onto
* 1 F, so that the loop is open at every frequency of the ac run.
* The loop's error amplifier has a gain of 1000 and stops at +-0.5 V, so that the dc solution
* cannot sit with the output at a rail and the gate driven far outside the supply.
* KLU breaks .noise, so this deck takes the sparse solver.
.options sparse
* cm1 and cm2, each integrator's output common mode at the corner, come from the settle run

vdd vdd 0 {vdd}
vpd pd 0 0
* each integrator's line as in the integrator: the bias block's output into its input diode, the
* 4x copy, the nmos mirror and the line diode (8u/0.5u in the first, 16u/0.5u in the second, each
* at 4x the bias block's output: 40 uA at tt)
vben ben 0 {vdd}
xbias ben ia1 ia2 vdd vdd vdd 0 bias
xdb1 ia1 ia1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm1 nb1 ia1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xbn11 nb1 nb1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn21 line1 nb1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 line1 line1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdb2 ia2 ia2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbm2 nb2 ia2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xbn12 nb2 nb2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn22 line2 nb2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 line2 line2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* each integrator's pair of halves, joined at their reference as in the integrator, with the ac
* source at the p half's input and the noise taken across both outputs
* first integrator, 1.5 pF of Cs2, common-mode capacitors and wiring on each output
xa1p g1p o1p ref1 line1 pd vdd 0 opamp_half
xa1n g1n o1n ref1 line1 pd vdd 0 opamp_half
xlo1p o1p 0 cap_cmim w=31.6u l=31.6u
xlo1n o1n 0 cap_cmim w=31.6u l=31.6u
vlev1 lev1 0 {cm1}
b1p f1p 0 v = 0.5*tanh(2000*(v(o1p) - v(lev1)))
vtrip1p f1p s1p -0.1
r1p s1p b1p 1g
c1p b1p 0 1
vac1 g1p b1p dc 0 ac 1
b1n f1n 0 v = 0.5*tanh(2000*(v(o1n) - v(lev1)))
vtrip1n f1n s1n -0.1
r1n s1n b1n 1g
c1n b1n 0 1
vg1n g1n b1n 0

* second integrator, 1 pF of Ci2 series Cs2 and the comparator on each output
xa2p g2p o2p ref2 line2 pd vdd 0 opamp_half rl=38.5u
xa2n g2n o2n ref2 line2 pd vdd 0 opamp_half rl=38.5u
xlo2p o2p 0 cap_cmim w=25.8u l=25.8u
xlo2n o2n 0 cap_cmim w=25.8u l=25.8u
vlev2 lev2 0 {cm2}
b2p f2p 0 v = 0.5*tanh(2000*(v(o2p) - v(lev2)))
vtrip2p f2p s2p -0.1
r2p s2p b2p 1g
c2p b2p 0 1
vac2 g2p b2p dc 0 ac 1
b2n f2n 0 v = 0.5*tanh(2000*(v(o2n) - v(lev2)))
vtrip2n f2n s2n -0.1
r2n s2n b2n 1g
c2n b2n 0 1
vg2n g2n b2n 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* the pair's density over root 2 is that of one side, as the model counts the two sides
noise v(o1p, o1n) vac1 dec 20 100 10g
setplot noise1
let inoise_spectrum = inoise_spectrum/sqrt(2)
wrdata noise_a1.txt inoise_spectrum
setplot noise2
let a1_noise_total_v = inoise_total/sqrt(2)
echo "a1_noise_total_v = $&a1_noise_total_v"
noise v(o2p, o2n) vac2 dec 20 100 10g
setplot noise3
let inoise_spectrum = inoise_spectrum/sqrt(2)
wrdata noise_a2.txt inoise_spectrum
setplot noise4
let a2_noise_total_v = inoise_total/sqrt(2)
echo "a2_noise_total_v = $&a2_noise_total_v"
.endc
.end
