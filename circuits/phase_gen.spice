.subckt phase_gen clk clk_en done p1 p1b p2 p2b latch ibias vdd vss

* bias for the current-starved delays
xpb ibias ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* clock qualified by clk_en
xpen cenb clk_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnen cenb clk_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xplo1 lom clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplo2 low cenb lom vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlo1 low clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnlo2 low cenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xplb lowb low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlb lowb low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* time-out, rises about 22 ns after clk falls
* 1 uA, a tenth of the port diode
xpts tsrc ibias vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xptw tnode lowb tsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clears the ramp within a nanosecond at clk rise
xntw tnode lowb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 37 fF, sets the ramp with the 1 uA source
xct tnode vss cap_cmim w=5u l=5u
xptb toutb tnode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xntb toutb tnode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpto tout toutb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnto tout toutb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* done delayed on its rising edge
xpdi doneb done vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndi doneb done vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4 uA, two fifths of the port diode
xpds dsrc ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdw dnode doneb dsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndw dnode doneb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 14 fF, p1 then ends about 3 ns after done
xcd dnode vss cap_cmim w=3u l=3u
xpdd1 ddb dnode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndd1 ddb dnode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdd2 doned ddb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndd2 doned ddb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decision flag, set by done and cleared while clk is high
xpq1 qm lowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq2 flag flagb qm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnq1 flag lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq2 flag flagb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpqb1 qbm doned vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpqb2 flagb flag qbm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnqb1 flagb doned vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnqb2 flagb flag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* end of p1 requested by the flag or the time-out, only while clk is low
xpx1 xm flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpx2 x tout xm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnx1 x flag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnx2 x tout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe1 em x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe2 ende lowb em vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne1 ende x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xne2 ende lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpeb endeb ende vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xneb endeb ende vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* p1 = not((ende or p2 delayed) and clk_en), an oai21
xpo1 om ende vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo2 u1 p2d om vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* forces p1 high when clk_en is low
xpo3 u1 clk_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno1 u1 ende on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno2 u1 p2d on vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xno3 on clk_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p2 = ende and not p1 delayed and clk_en, a nor3
xpr1 rm1 endeb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpr2 rm2 p1d rm1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpr3 u2 cenb rm2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnr1 u2 endeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr2 u2 p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* forces p2 low when clk_en is low
xnr3 u2 cenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* p1 and p1b drivers
xpa1 a1 u1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
xna1 a1 u1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* 200 fF of switch gates with sub-nanosecond edges at ss
xpa2 p1 a1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xna2 p1 a1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xpb1 b1 u1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1 b1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb2 b2 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnb2 b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpb3 p1b b2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnb3 p1b b2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* p2 and p2b drivers
xpc1 c1 u2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
xnc1 c1 u2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* 200 fF of switch gates with sub-nanosecond edges at ss
xpc2 p2 c1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnc2 p2 c1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xpd1 d1 u2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnd1 d1 u2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd2 d2 d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnd2 d2 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpd3 p2b d2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnd3 p2b d2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* non-overlap delays, taken from the driven outputs so the gap holds at the switches
* 4 uA, two fifths of the port diode
xp1s g1src ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1w g1 p1 g1src vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1w g1 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 9 fF, with the drivers about 2.6 ns of non-overlap at tt
xc1 g1 vss cap_cmim w=2.5u l=2.5u
xp1d p1d g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1d p1d g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4 uA, two fifths of the port diode
xp2s g2src ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2w g2 p2 g2src vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2w g2 p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 9 fF, with the drivers about 2.6 ns of non-overlap at tt
xc2 g2 vss cap_cmim w=2.5u l=2.5u
* holds the idle level without bias, p2 then sits low
xp2k g2 clk_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2d p2d g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2d p2d g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch from clk fall until p1 has ended
xplt1 ltb low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplt2 ltb p1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlt1 ltb low ltm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlt2 ltm p1d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 60 fF of comparator gates and wire
xplt latch ltb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnlt latch ltb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads on the internal nodes, 2 fF each
* they also keep the fast regenerative nodes from ringing in the trapezoidal integration
xwi_cenb cenb vss cparasitic c=2f
xwi_lom lom vss cparasitic c=2f
xwi_low low vss cparasitic c=2f
xwi_lowb lowb vss cparasitic c=2f
xwi_tsrc tsrc vss cparasitic c=2f
xwi_tnode tnode vss cparasitic c=2f
xwi_toutb toutb vss cparasitic c=2f
xwi_tout tout vss cparasitic c=2f
xwi_doneb doneb vss cparasitic c=2f
xwi_dsrc dsrc vss cparasitic c=2f
xwi_dnode dnode vss cparasitic c=2f
xwi_ddb ddb vss cparasitic c=2f
xwi_doned doned vss cparasitic c=2f
xwi_qm qm vss cparasitic c=2f
xwi_flag flag vss cparasitic c=2f
xwi_flagb flagb vss cparasitic c=2f
xwi_qbm qbm vss cparasitic c=2f
xwi_xm xm vss cparasitic c=2f
xwi_x x vss cparasitic c=2f
xwi_em em vss cparasitic c=2f
xwi_ende ende vss cparasitic c=2f
xwi_endeb endeb vss cparasitic c=2f
xwi_om om vss cparasitic c=2f
xwi_u1 u1 vss cparasitic c=2f
xwi_p2d p2d vss cparasitic c=2f
xwi_on on vss cparasitic c=2f
xwi_rm1 rm1 vss cparasitic c=2f
xwi_rm2 rm2 vss cparasitic c=2f
xwi_p1d p1d vss cparasitic c=2f
xwi_u2 u2 vss cparasitic c=2f
xwi_a1 a1 vss cparasitic c=2f
xwi_b1 b1 vss cparasitic c=2f
xwi_b2 b2 vss cparasitic c=2f
xwi_c1 c1 vss cparasitic c=2f
xwi_d1 d1 vss cparasitic c=2f
xwi_d2 d2 vss cparasitic c=2f
xwi_g1src g1src vss cparasitic c=2f
xwi_g1 g1 vss cparasitic c=2f
xwi_g2src g2src vss cparasitic c=2f
xwi_g2 g2 vss cparasitic c=2f
xwi_ltb ltb vss cparasitic c=2f
xwi_ltm ltm vss cparasitic c=2f
.ends phase_gen
