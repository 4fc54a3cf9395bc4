.subckt comparator inp inn outp outn done latch ibias pd vdd vss

* bias
xpb ibias ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* diode on the port, 10 uA at 0.2 V overdrive
xpms bsw pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* power-down switch, a few mV drop at 4 uA
xpm vbn ibias bsw vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2/5 of the port current, 4 uA into the nmos diode
xnd vbn vbn vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 um gate, low gm/id so the sinks match
xnpd vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the sinks off in power-down

* input resistors
xrp inp ap vss rppd w=0.5u l=192u b=0
* 100 kohm, 0.95 V in at ss still leaves 3 uA in the input diode
xrn inn an vss rppd w=0.5u l=192u b=0
* 100 kohm, same as the other side

* low-impedance input nodes
xnbp ap vbn vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
* 8 uA sink, two diode units; its mismatch goes straight into the input current
xnbn an vbn vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
* same as the other side
xpsp sp pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* power-down switch in the diode source, cuts the path through Rc
xpsn sn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* power-down switch, other side
xpdp ap ap sp vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input diode, 2 um gate for matching keeps the node above 0.35 V at ss
xpdn an an sn vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input diode, other side

* latch enable
xpdi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xndi pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xprl rst latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nand drives about 50 fF of switch gates
xprp rst pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nand pull-up, power-down input
xnrl rst latch rstm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nand series pull-down
xnrp rstm pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nand series pull-down

* 4:1 mirrors into the latch
* The mirror outputs are switched off in reset, so the latch draws current only
* while it decides.
xpwp wp rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* mirror current only while latching, 4x the diode switch
xpwn wn rst vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* mirror switch, other side
xpmp xp ap wp vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* four diode units
xpmn xn an wn vdd sg13_lv_pmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
* four diode units

* reset latch
xnxp xp xn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled pair, 4 um2 gate trades offset against decision time
xnxn xn xp vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled pair, other side
xnrsp xp rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the output low in reset against 60 uA
xnrsn xn rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset, other side

* output inverters
* The first stage has a high threshold, so the common-mode rise of both latch
* nodes before regeneration does not reach the outputs.
xpi1p yp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* strong pull-up raises the threshold
xni1p yp xn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-down
xpi1n yn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* strong pull-up raises the threshold
xni1n yn xp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-down
xpi2p outp yp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives the flip-flop input and wire
xni2p outp yp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the flip-flop input and wire
xpi2n outn yn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as outp for equal latch loading
xni2n outn yn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as outp for equal latch loading

* done when the outputs differ
* done = not(outp outn + nor(outp, outn)), an aoi21 after a nor2
xpnr1 nrm outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nor2 series pull-up
xpnr2 nr outn nrm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nor2 series pull-up
xnnr1 nr outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nor2 pull-down
xnnr2 nr outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nor2 pull-down
xpa1 am outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* aoi21 pull-up, and input
xpa2 am outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* aoi21 pull-up, and input
xpa3 done nr am vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* aoi21 pull-up, or input
xna1 done outp anm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* aoi21 series pull-down
xna2 anm outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* aoi21 series pull-down
xna3 done nr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* aoi21 pull-down, or input

* wire loads on the internal nodes, 2 fF each
* they also keep the fast regenerative nodes from ringing in the trapezoidal integration
xwi_bsw bsw vss cparasitic c=2f
xwi_vbn vbn vss cparasitic c=2f
xwi_ap ap vss cparasitic c=2f
xwi_an an vss cparasitic c=2f
xwi_sp sp vss cparasitic c=2f
xwi_sn sn vss cparasitic c=2f
xwi_pdb pdb vss cparasitic c=2f
xwi_rst rst vss cparasitic c=2f
xwi_rstm rstm vss cparasitic c=2f
xwi_wp wp vss cparasitic c=2f
xwi_wn wn vss cparasitic c=2f
xwi_xp xp vss cparasitic c=2f
xwi_xn xn vss cparasitic c=2f
xwi_yp yp vss cparasitic c=2f
xwi_yn yn vss cparasitic c=2f
xwi_nrm nrm vss cparasitic c=2f
xwi_nr nr vss cparasitic c=2f
xwi_am am vss cparasitic c=2f
xwi_anm anm vss cparasitic c=2f
.ends comparator
