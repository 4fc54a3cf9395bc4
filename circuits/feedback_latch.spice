.subckt feedback_latch d q qb en enb vdd vss

* input gate, open while en is high
xni d en s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* light load on the flip-flop output
xpi d enb s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pmos twice the nmos for equal drive

* storage loop
xn1 sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xp1 sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum inverter
xn2 sf sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeper inverter
xp2 sf sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper inverter
xn3 sf enb s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeper gate, closed while en is low
xp3 sf en s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper gate

* outputs
xnq q sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 50 fF of switch gates in well under 1 ns
xpq q sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* pmos twice the nmos
xnqb qb s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same drive as q
xpqb qb s vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* same drive as q

* wire loads on the internal nodes, 2 fF each
* they also keep the fast regenerative nodes from ringing in the trapezoidal integration
xwi_s s vss cparasitic c=2f
xwi_sb sb vss cparasitic c=2f
xwi_sf sf vss cparasitic c=2f
.ends feedback_latch
