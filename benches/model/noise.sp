input-referred noise of the opamp halves of both integrators, output at mid range
* Each half sits in a dc loop that puts its output at the level under test, through 1 Gohm onto
* 1 F, so that the loop is open at every frequency of the ac run.
* KLU breaks .noise, so this deck takes the sparse solver.
.options sparse
.param level=0.55

vdd vdd 0 {vdd}
vpd pd 0 0
* the first integrator's line: 8u/0.5u diode at 40 uA; the second's: 16u/0.5u at 40 uA
xl1 line1 line1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
il1 line1 0 40u
xl2 line2 line2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u
il2 line2 0 40u

* first integrator half, 1.5 pF of Cs2, common-mode capacitors and wiring
xa1 g1 o1 line1 pd vdd 0 opamp_half
xlo1 o1 0 cap_cmim w=31.6u l=31.6u
e1 f1 0 o1 lev 1000
vlev lev 0 {level}
vtrip1 f1 s1 -0.1
r1 s1 b1 1g
c1 b1 0 1
vac1 g1 b1 dc 0 ac 1

* second integrator half, 1 pF of Ci2 series Cs2 and the comparator
xa2 g2 o2 line2 pd vdd 0 opamp_half rl=38.5u
xlo2 o2 0 cap_cmim w=25.8u l=25.8u
e2 f2 0 o2 lev 1000
vtrip2 f2 s2 -0.1
r2 s2 b2 1g
c2 b2 0 1
vac2 g2 b2 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(o1) vac1 dec 20 100 10g
setplot noise1
wrdata noise_a1.txt inoise_spectrum
setplot noise2
echo "a1_noise_total_v = $&inoise_total"
noise v(o2) vac2 dec 20 100 10g
setplot noise3
wrdata noise_a2.txt inoise_spectrum
setplot noise4
echo "a2_noise_total_v = $&inoise_total"
.endc
.end
