.subckt dac_branch plate bitb en enb vrefp vrefn vdd vss
* series pair to vrefp, on when bitb is low and en is high
* 60u/0.13u each: 2 x 150 ohm with 0.8 V of drive at ss, keeps the Rin divider near 2 %
xp1 plate bitb mp vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xp2 mp enb vrefp vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* series pair to vrefn, on when bitb and en are both high
* 24u/0.13u each: matches the pmos pair resistance at 0.78 V of drive
xn1 plate bitb mn vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
xn2 mn en vrefn vss sg13_lv_nmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u
.ends dac_branch
