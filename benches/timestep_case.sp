first 3 us of the dc bench, the shortest case that once stopped with timestep too small
.param tck={1/fclk} ten=300n
.csparam vddv={vdd}

vdd vdd 0 {vdd}

* references through 50 ohm onto the macro's own decoupling
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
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
save v(clk) v(xdut.p1)
tran 1n 3u 0 10n uic
let reached_us = time[length(time)-1]*1e6
echo "reached_us = $&reached_us"
.endc
.end
