whole modulator converting a dc input after a sleep entered with a large state
* The first wake converts 0.8 of full scale for 40 cycles, EN then drops for 1 us,
* and the second wake converts vin_dc. Its count must match a run from power-up.
.param tck={1/fclk} ten=300n toff=21u ton=22u
.csparam vfs={vrefp - vrefn}
.csparam vddv={vdd}
.csparam tckv={tck}
.csparam tonv={ton}

vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
rrp vrps vrefp 50
rrn vrns vrefn 50

vip ips 0 pwl(0 {vcmi + 0.2} {toff} {vcmi + 0.2} {toff+1n} {vcmi + 0.25*vin_dc})
vin ins 0 pwl(0 {vcmi - 0.2} {toff} {vcmi - 0.2} {toff+1n} {vcmi - 0.25*vin_dc})
rip ips inp 1k
rin ins inn 1k

vclk clks 0 pulse(0 {vdd} {tck/2} 0.5n 0.5n {tck/2-0.5n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_4
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
xbrst rst_n rsts vdd 0 sg13g2_buf_4
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
xben en ens vdd 0 sg13g2_buf_4

xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator
xlout doutl dout vdd 0 sg13g2_buf_1
xlrdy readyl ready vdd 0 sg13g2_buf_1

.include circuits/modulator.spice
.include circuits/integrator2.spice
.include benches/sequencer_cosim.spice
.include benches/step_guide.spice
* the whole-modulator runs converge to 0.2 %, which saves a tenth of their CPU. Against 1e-3 and
* 5e-4 the bits come in another order after some tens of cycles, as they do between those two, with
* the running count within one and the power within 0.01 % (design notes, tolerance of the
* whole-modulator runs)
.option reltol=2e-3
* the sleep and the second wake get their own hold and wake windows
xguide_hold2 guide_hold2 step_guide_hold first={floor(toff/tck)*tck}
xguide_wake2 guide_wake2 step_guide_wake first={floor(ton/tck)*tck + 2*tck}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(ready) v(clk) v(inp) v(inn)
let tstop = tonv + 66*tckv + 258*tckv
tran 1n $&tstop 0 10n uic
echo "vdd_v = $&vddv"
set numdgt=15
wrdata dc_wave.txt v(dout) v(ready) v(clk)

* input applied at the macro pins over the second wake's converted cycles
let half = vddv/2
meas tran tready when v(ready)=$&half rise=2
let tend = tready + 256*tckv
meas tran vin_p avg v(inp) from=tready to=tend
meas tran vin_n avg v(inn) from=tready to=tend
let vin_diff_v = vin_p - vin_n
echo "vin_diff_v = $&vin_diff_v"
let vin_x = vin_diff_v/vfs
echo "vin_x = $&vin_x"
.endc
.end
