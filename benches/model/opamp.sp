opamp halves of both integrators, open-loop gain over each output range and its frequency response
* Each half sits in a dc loop that puts its output at the level under test, through 1 Gohm onto
* 1 F, so that the loop is open at every frequency of the ac run.
* The loop's error amplifier has a gain of 1000 and stops at +-0.5 V, so that the dc solution
* cannot sit with the output at a rail and the gate driven far outside the supply.
* cm1 and cm2, each integrator's output common mode at the corner, come from the settle run
.param level1={cm1} level2={cm2}
.csparam cm1v={cm1}
.csparam cm2v={cm2}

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

* first integrator half, 1.5 pF of Cs2, common-mode capacitors and wiring
xa1 g1 o1 ref1 line1 pd vdd 0 opamp_half
xlo1 o1 0 cap_cmim w=31.6u l=31.6u
b1 f1 0 v = 0.5*tanh(2000*(v(o1) - v(lev1)))
vlev1 lev1 0 {level1}
vtrip1 f1 s1 -0.1
r1 s1 b1 1g
c1 b1 0 1
vac1 g1 b1 dc 0 ac 1

* second integrator half, 1 pF of Ci2 series Cs2 and the comparator
xa2 g2 o2 ref2 line2 pd vdd 0 opamp_half rl=38.5u
xlo2 o2 0 cap_cmim w=25.8u l=25.8u
b2 f2 0 v = 0.5*tanh(2000*(v(o2) - v(lev2)))
vlev2 lev2 0 {level2}
vtrip2 f2 s2 -0.1
r2 s2 b2 1g
c2 b2 0 1
vac2 g2 b2 dc 0 ac 1

* one 1 pF unit of cap_cmim, for the capacitor density at the corner
vcap cu 0 dc 0 ac 1
xcu cu 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* the common mode and 0.3 V either side of it
foreach step -0.3 0 0.3
  let l1 = cm1v + $step
  let l2 = cm2v + $step
  alterparam level1=$&l1
  alterparam level2=$&l2
  reset
  op
  echo "opamp_step_v = $step"
  echo "a1_out_v = $&v(o1)"
  echo "a2_out_v = $&v(o2)"
  ac dec 20 100 10g
  let a1db = db(v(o1))
  let a2db = db(v(o2))
  meas ac gain1_db find a1db at=1k
  meas ac gain2_db find a2db at=1k
  echo "a1_gain_db = $&gain1_db"
  echo "a2_gain_db = $&gain2_db"
  if $step = 0
    let a1_real = real(v(o1))
    let a1_imag = imag(v(o1))
    let a2_real = real(v(o2))
    let a2_imag = imag(v(o2))
    wrdata gain.txt a1_real a1_imag a2_real a2_imag
    let cap_magnitude = mag(i(vcap))
    meas ac cap_current find cap_magnitude at=1meg
    let unit_f = cap_current/(2*pi*1meg)
    echo "cap_unit_f = $&unit_f"
  end
  destroy all
end
.endc
.end
