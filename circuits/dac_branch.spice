.subckt dac_branch plate bit bitb en enb vrefp vrefn vdd vss
* series pair to vrefp, on when bit and en are both high
* 60u/0.13u each: 2 x 150 ohm with 0.8 V of drive at ss, keeps the Rin divider near 2 %
xp1 plate bitb mp vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=10.2p ad=10.2p ps=64u pd=64u
xp2 mp enb vrefp vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=10.2p ad=10.2p ps=64u pd=64u

* series pair to vrefn, on when bit is low and en is high
* 24u/0.13u each: matches the pmos pair resistance at 0.78 V of drive
xn1 plate bitb mn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.7u pd=26.7u
xn2 mn en vrefn vss sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=26.7u pd=26.7u
.ends dac_branch
