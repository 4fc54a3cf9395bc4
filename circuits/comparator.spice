.subckt comparator inp inn outp outn done latch ibias pd vdd vss

* bias
xpb ibias ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpms bsw pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpm vbn ibias bsw vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/5 of the port current
xnd vbn vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low gm/id, so the sinks match
xnpd vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input resistors
xrp inp ap vss rppd w=0.5u l=192u b=0 $ 100 kohm, keeps the diode current positive at 0.95 V in
xrn inn an vss rppd w=0.5u l=192u b=0

* low-impedance input nodes
xnbp ap vbn vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 8 uA, long because its error adds to the input current
xnbn an vbn vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpsp sp pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsn sn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdp ap ap sp vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um for matching, node above 0.35 V at ss
xpdn an an sn vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset, asserted while latch is low or in power-down
xpdi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xndi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprl rst latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprp rst pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrl rst latch rstm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrp rstm pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch reset, released 0.5 to 0.7 ns after the mirrors are connected
* The mirrors' drain charge then flows to VSS through the resets, and both latch
* nodes start from one held level with their currents already flowing.
xpdl rstd rst vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow rise sets the release delay
xndl rstd rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdr rstl rstd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndr rstl rstd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 4:1 mirrors into the latch
* The mirrors are cut at the drain, so their channels stay formed in reset. A cut in
* the source would let the channel collapse and draw its charge from the latch nodes
* at release, below VSS.
xpmp mp ap vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpmn mn an vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpcp kp rst mp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcn kn rst mn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset latch
* The losing side's mirror current is cut once the outputs have switched.
xpop xp outp kp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpon xn outn kn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnxp xp xn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um2 trades offset against decision time
xnxn xn xp vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnrsp xp rstl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrsn xn rstl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xneq xp rstl xn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, so its lower threshold lets go after the resets

* output inverters
* The first stage has a high threshold, so the common-mode rise of both latch
* nodes before regeneration neither reaches the outputs nor cuts the mirrors.
xpi1p yp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni1p yp xn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi1n yn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni1n yn xp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2p outp yp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni2p outp yp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2n outn yn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni2n outn yn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* done when the outputs differ, an aoi21 after a nor2
xpnr1 nrm outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpnr2 nr outn nrm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnr1 nr outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnnr2 nr outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa1 am outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa2 am outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa3 done nr am vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna1 done outp anm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna2 anm outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna3 done nr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads, which also keep the latch nodes from ringing in trap integration
xwi_bsw bsw vss cparasitic c=2f
xwi_vbn vbn vss cparasitic c=2f
xwi_ap ap vss cparasitic c=2f
xwi_an an vss cparasitic c=2f
xwi_sp sp vss cparasitic c=2f
xwi_sn sn vss cparasitic c=2f
xwi_pdb pdb vss cparasitic c=2f
xwi_rst rst vss cparasitic c=2f
xwi_rstm rstm vss cparasitic c=2f
xwi_rstd rstd vss cparasitic c=2f
xwi_rstl rstl vss cparasitic c=2f
xwi_mp mp vss cparasitic c=2f
xwi_mn mn vss cparasitic c=2f
xwi_kp kp vss cparasitic c=2f
xwi_kn kn vss cparasitic c=2f
xwi_xp xp vss cparasitic c=2f
xwi_xn xn vss cparasitic c=2f
xwi_yp yp vss cparasitic c=2f
xwi_yn yn vss cparasitic c=2f
xwi_nrm nrm vss cparasitic c=2f
xwi_nr nr vss cparasitic c=2f
xwi_am am vss cparasitic c=2f
xwi_anm anm vss cparasitic c=2f
.ends comparator
