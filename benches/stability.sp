loop gain of both opamps in their integrating and reset loops
* Each loop is built around a pair of opamp halves with its real switches, capacitors and loads,
* and broken at the opamp gate by a series source, where the injection is exact.
* A 10 Mohm path through a level shift sets the operating point against junction leakage and is
* open at loop frequencies.

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcmi}
vpd pd 0 0
von on 0 {vdd}
voff off 0 0
* each integrator's line as in the integrator: the bias block's output into its input diode, the
* 4x copy, the nmos mirror and the line diode (8u/0.5u in the first, 16u/0.5u in the second, each
* at 4x the bias block's output: 40 uA at tt)
vben ben 0 {vdd}
xbias ben ia1 ia2 ibc vdd vdd 0 bias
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
vsa2 sa2 0 0.1

* first integrator, integrating (p2): Ci, Cs1 on dac1, common-mode capacitors, Cs2 into the
* second summing node
.subckt a1int sp sn gp gn line sa2 vrefp vrefn vcm on off pd vdd vss
xap gp op ref line pd vdd vss opamp_half
xan gn on2 ref line pd vdd vss opamp_half
xcip op cip cap_cmim w=51.6u l=51.6u
xcin on2 cin cap_cmim w=51.6u l=51.6u
xsip cip on sp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsin cin on sn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsp ap sp cap_cmim w=25.8u l=25.8u
xcsn an sn cap_cmim w=25.8u l=25.8u
xrip ap ip vss rppd w=2u l=38.5u b=0
xrin an in vss rppd w=2u l=38.5u b=0
rsp ip vcm 1k
rsn in vcm 1k
xdp ap off on off vrefp vrefn vdd vss dac_branch
xdn an on on off vrefp vrefn vdd vss dac_branch
xcop op cop cap_cmim w=25.8u l=25.8u
xcxp on2 cxp cap_cmim w=25.8u l=25.8u
xcon on2 con cap_cmim w=25.8u l=25.8u
xcxn op cxn cap_cmim w=25.8u l=25.8u
xs1 cop on sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 cxp on sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 con on sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 cxn on sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2p op sa2 cap_cmim w=18.3u l=18.3u
xc2n on2 sa2 cap_cmim w=18.3u l=18.3u
xwp op vss cparasitic c=80f
xwn on2 vss cparasitic c=80f
ep dp 0 op 0 1
en dn 0 on2 0 1
vlp dp dlp 0.36
vln dn dln 0.36
rdp dlp sp 10meg
rdn dln sn 10meg
.ends

* first integrator in reset (p1): floating capacitor through its switches, Cs1 on the input,
* common-mode capacitors refreshed, Cs2 into the integrating second stage
.subckt a1rst sp sn gp gn line sa2 vrefp vrefn vcm on off pd vdd vss
xap gp op ref line pd vdd vss opamp_half
xan gn on2 ref line pd vdd vss opamp_half
xtp op off ftp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtn on2 off ftn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xfp ftp fbp cap_cmim w=73u l=73u
xfn ftn fbn cap_cmim w=73u l=73u
xbp sp on fbp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn sn on fbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcsp ap sp cap_cmim w=25.8u l=25.8u
xcsn an sn cap_cmim w=25.8u l=25.8u
xrip ap ip vss rppd w=2u l=38.5u b=0
xrin an in vss rppd w=2u l=38.5u b=0
rsp ip vcm 1k
rsn in vcm 1k
xcop op cop cap_cmim w=25.8u l=25.8u
xcxp on2 cxp cap_cmim w=25.8u l=25.8u
xcon on2 con cap_cmim w=25.8u l=25.8u
xcxn op cxn cap_cmim w=25.8u l=25.8u
xr1 cop off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 con off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3 cxp on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4 cxn on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2p op sa2 cap_cmim w=18.3u l=18.3u
xc2n on2 sa2 cap_cmim w=18.3u l=18.3u
xwp op vss cparasitic c=80f
xwn on2 vss cparasitic c=80f
ep dp 0 op 0 1
en dn 0 on2 0 1
vlp dp dlp 0.8
vln dn dln 0.8
rdp dlp sp 10meg
rdn dln sn 10meg
.ends

* second integrator, integrating (p1): Ci2, Cs2 from the resetting first stage, dac2, dc shift,
* common-mode capacitors, the comparator as load
.subckt a2int sp sn gp gn line vrefp vrefn on off pd ibc vdd vss
xap gp op ref line pd vdd vss opamp_half rl=38.5u
xan gn on2 ref line pd vdd vss opamp_half rl=38.5u
xcip op cip cap_cmim w=25.8u l=25.8u
xcin on2 cin cap_cmim w=25.8u l=25.8u
xsip cip on sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsin cin on sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsp vrefp sp cap_cmim w=18.3u l=18.3u
xcsn vrefp sn cap_cmim w=18.3u l=18.3u
xcdp dp sp cap_cmim w=12.9u l=12.9u
xcdn dn sn cap_cmim w=12.9u l=12.9u
xdap dp off on off vrefp vrefn vdd vss dac_branch
xdan dn on on off vrefp vrefn vdd vss dac_branch
xchp hp sp cap_cmim w=16.3u l=16.3u
xchn hn sn cap_cmim w=16.3u l=16.3u
xhp hp on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn hn on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcop op cop cap_cmim w=18.3u l=18.3u
xcxp on2 cxp cap_cmim w=18.3u l=18.3u
xcon on2 con cap_cmim w=18.3u l=18.3u
xcxn op cxn cap_cmim w=18.3u l=18.3u
xs1 cop on sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 cxp on sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 con on sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 cxn on sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmp op on2 cpo cno done off ibc pd vdd vss comparator
xwp op vss cparasitic c=80f
xwn on2 vss cparasitic c=80f
ep dp2 0 op 0 1
en dn2 0 on2 0 1
vlp dp2 dlp 0.36
vln dn2 dln 0.36
rdp dlp sp 10meg
rdn dln sn 10meg
.ends

* second integrator in reset (p2)
.subckt a2rst sp sn gp gn line vrefp vrefn on off pd ibc vdd vss
xap gp op ref line pd vdd vss opamp_half rl=38.5u
xan gn on2 ref line pd vdd vss opamp_half rl=38.5u
xtp op off ftp vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtn on2 off ftn vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xfp ftp fbp cap_cmim w=57.7u l=57.7u
xfn ftn fbn cap_cmim w=57.7u l=57.7u
xbp sp on fbp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbn sn on fbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcsp vrefp sp cap_cmim w=18.3u l=18.3u
xcsn vrefp sn cap_cmim w=18.3u l=18.3u
xcdp dp sp cap_cmim w=12.9u l=12.9u
xcdn dn sn cap_cmim w=12.9u l=12.9u
xdap dp off on off vrefp vrefn vdd vss dac_branch
xdan dn on on off vrefp vrefn vdd vss dac_branch
xchp hp sp cap_cmim w=16.3u l=16.3u
xchn hn sn cap_cmim w=16.3u l=16.3u
xhp hp off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn hn off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcop op cop cap_cmim w=18.3u l=18.3u
xcxp on2 cxp cap_cmim w=18.3u l=18.3u
xcon on2 con cap_cmim w=18.3u l=18.3u
xcxn op cxn cap_cmim w=18.3u l=18.3u
xr1 cop off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 con off vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3 cxp on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr4 cxn on vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmp op on2 cpo cno done off ibc pd vdd vss comparator
xwp op vss cparasitic c=80f
xwn on2 vss cparasitic c=80f
ep dp2 0 op 0 1
en dn2 0 on2 0 1
vlp dp2 dlp 0.8
vln dn2 dln 0.8
rdp dlp sp 10meg
rdn dln sn 10meg
.ends

* one copy of each loop for the differential and one for the common-mode gain
xa1id s1 s2 g1 g2 line1 sa2 vrefp vrefn vcm on off pd vdd 0 a1int
xa1ic s3 s4 g3 g4 line1 sa2 vrefp vrefn vcm on off pd vdd 0 a1int
xa1rd s5 s6 g5 g6 line1 sa2 vrefp vrefn vcm on off pd vdd 0 a1rst
xa1rc s7 s8 g7 g8 line1 sa2 vrefp vrefn vcm on off pd vdd 0 a1rst
xa2id s9 s10 g9 g10 line2 vrefp vrefn on off pd ibc vdd 0 a2int
xa2ic s11 s12 g11 g12 line2 vrefp vrefn on off pd ibc vdd 0 a2int
xa2rd s13 s14 g13 g14 line2 vrefp vrefn on off pd ibc vdd 0 a2rst
xa2rc s15 s16 g15 g16 line2 vrefp vrefn on off pd ibc vdd 0 a2rst
vi1 s1 g1 dc 0 ac 1
vi2 s2 g2 dc 0 ac 1 180
vi3 s3 g3 dc 0 ac 1
vi4 s4 g4 dc 0 ac 1
vi5 s5 g5 dc 0 ac 1
vi6 s6 g6 dc 0 ac 1 180
vi7 s7 g7 dc 0 ac 1
vi8 s8 g8 dc 0 ac 1
vi9 s9 g9 dc 0 ac 1
vi10 s10 g10 dc 0 ac 1 180
vi11 s11 g11 dc 0 ac 1
vi12 s12 g12 dc 0 ac 1
vi13 s13 g13 dc 0 ac 1
vi14 s14 g14 dc 0 ac 1 180
vi15 s15 g15 dc 0 ac 1
vi16 s16 g16 dc 0 ac 1

.control
set num_threads=1
op
ac dec 40 10k 3g
let worst = 180
foreach k 1 3 5 7 9 11 13 15
  let m = $k + 1
  if $k = 1 or $k = 5 or $k = 9 or $k = 13
    let tl = -(v(s$k) - v(s$&m))/(v(g$k) - v(g$&m))
  else
    let tl = -(v(s$k) + v(s$&m))/(v(g$k) + v(g$&m))
  end
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm = 180 + phu
  if pm > 180
    let pm = pm - 360
  end
  meas ac a0 find tdb at=10k
  let fu_mhz = fu/1e6
  echo "loop_$k: fu_mhz = $&fu_mhz a0_db = $&a0 pm = $&pm"
  if pm < worst
    let worst = pm
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end
