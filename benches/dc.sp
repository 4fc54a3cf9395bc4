whole modulator from reset through wake, then 256 converted cycles at a dc input
.param tck={1/fclk} ten=300n
.csparam vfs={vrefp - vrefn}
.csparam vddv={vdd}
.csparam tckv={tck}
.csparam tenv={ten}

vdd vdd 0 {vdd}

* references through 50 ohm onto the macro's own decoupling, ramped over the first 10 ns
* because a step at the start of the uic run stopped two dc runs within 4 ns
vrp vrps 0 pwl(0 0 10n {vrefp})
vrn vrns 0 pwl(0 0 10n {vrefn})
rrp vrps vrefp 50
rrn vrns vrefn 50

* input, x of the full-scale peak, through 1 kohm per side
vip ips 0 {vcmi + 0.25*vin_dc}
vin ins 0 {vcmi - 0.25*vin_dc}
rip ips inp 1k
rin ins inn 1k

* clock, enable and reset through kit buffers with real edges
vclk clks 0 pulse(0 {vdd} {tck/2} 0.5n 0.5n {tck/2-0.5n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_4
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
xbrst rst_n rsts vdd 0 sg13g2_buf_4
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
xben en ens vdd 0 sg13g2_buf_4

xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator
* next stage: a kit buffer on each output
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(ready) v(clk) v(xdut.done) i(vdd) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.p1) v(xdut.p2)
let tstop = tenv + 66*tckv + 258*tckv
tran 1n $&tstop 0 10n uic
echo "vdd_v = $&vddv"
set numdgt=15
wrdata dc_wave.txt v(dout) v(ready) v(clk) v(xdut.done) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.p1) v(xdut.p2)

* power over the converted cycles, from ready to the end
let half = vddv/2
meas tran tready when v(ready)=$&half rise=1
let tend = tready + 256*tckv
meas tran iavg avg i(vdd) from=tready to=tend
let power_mw = -iavg*vddv*1e3
echo "power_mw = $&power_mw"

* input applied at the macro pins over the converted cycles, in volts and as x
meas tran vin_p avg v(inp) from=tready to=tend
meas tran vin_n avg v(inn) from=tready to=tend
let vin_diff_v = vin_p - vin_n
echo "vin_diff_v = $&vin_diff_v"
let vin_x = vin_diff_v/vfs
echo "vin_x = $&vin_x"

* reset level of each side at the end of the last reset phase of each integrator
meas tran tp1 when v(xdut.p1)=$&half fall=last
meas tran tp2 when v(xdut.p2)=$&half fall=last
let t1 = tp1 - 1n
let t2 = tp2 - 1n
meas tran reset_level_1p find v(xdut.o1p) at=t1
meas tran reset_level_1n find v(xdut.o1n) at=t1
meas tran reset_level_2p find v(xdut.o2p) at=t2
meas tran reset_level_2n find v(xdut.o2n) at=t2
.endc
.end
