.subckt bias en ibias_a1 ibias_a2 ibias_cmp ibias_ph vdd vss

* enable inverter
* minimum size, it drives only the small clamp gates
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
* 0.5u gates keep their off leakage far below the 5 uA branch current
xoffp vp en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn vn enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffc vc enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos mirror
* 8u/4u, the long gate holds the core current to about 4 %/V of supply, which m3 drain sees in full
xm3 vn vp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 vp vp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same unit, copies the core current into the cascode bias
xm5 vc vp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* nmos pair, 1 to 4, with cascodes
* 8u/4u unit in moderate inversion at 5 uA, the reference of every output mirror, four units for m2
xm1 s1 vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2a s2 vn nr vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2b s2 vn nr vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2c s2 vn nr vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2d s2 vn nr vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* a long nmos here still gains about 2 % of current per 100 mV of drain voltage, so every
* nmos mirror device is cascoded to hold its drain still against the supply, unit size as below
xmc1 vn vc s1 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmc2 vp vc s2 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* degeneration resistor
* 56 um of 1 um rppd sets 5 uA per branch at tt from the gate-source difference of the pair
xr nr vss vss rppd w=1u l=56u b=0

* cascode bias
* replica of one cascode at the same current, its source lifted by 3.2 times the core
* resistor drop, so the mirror drains sit near 0.17, 0.23 and 0.32 V at ss, tt and ff
xmd vc vc nb vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb nb vss vss rppd w=1u l=180u b=0

* start-up
* 0.3u/40u weak pull-up of about 0.3 uA, off in power-down
xsup s enb vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2u/4u sinks about 1 uA at the final gate voltage, so it outruns the pull-up only when
* the core is near its final current, and the kick stays on until then
xsense s vn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/1u kick from the pmos gate into the nmos gate, off by 0.3 V once running
xkick vp s vn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the kick off in power-down, small switch
xsclr s enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, two cascoded units each for 10 uA
* the cascodes keep each output within 1 % above 0.3 V at tt and ss and 0.4 V at ff
xca1a ibias_a1 vc sa1 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xca1b ibias_a1 vc sa1 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa1a sa1 vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa1b sa1 vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xca2a ibias_a2 vc sa2 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xca2b ibias_a2 vc sa2 vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa2a sa2 vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xa2b sa2 vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xccmpa ibias_cmp vc scmp vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xccmpb ibias_cmp vc scmp vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcmpa scmp vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcmpb scmp vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcpha ibias_ph vc sph vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcphb ibias_ph vc sph vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpha sph vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphb sph vn vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends bias
