whole macro asleep, with the clock running and with it held low
* EN is raised for five cycles and dropped during wake, so the macro enters sleep from wake.
.param tck={1/fclk} ten=300n toff={300n + 5/fclk} tstop_clk=3.2u
.csparam vddv={vdd}

vdd vdd 0 {vdd}
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
rrp vrps vrefp 50
rrn vrns vrefn 50
vip ips 0 {vcmi}
vin ins 0 {vcmi}
rip ips inp 1k
rin ins inn 1k

* clock runs until tstop_clk, then stays low
vclk clks 0 pulse(0 {vdd} {tck/2} 0.5n 0.5n {tck/2-0.5n} {tck} {floor(tstop_clk/tck)})
xbclk clk clks vdd 0 sg13g2_buf_4
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
xbrst rst_n rsts vdd 0 sg13g2_buf_4
ven ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
xben en ens vdd 0 sg13g2_buf_4

xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator
xlout doutl dout vdd 0 sg13g2_buf_1
xlrdy readyl ready vdd 0 sg13g2_buf_1

.include circuits/modulator.spice
.include circuits/integrator2.spice
* the routed sequencer, so that its clock tree and buffers draw their current too
.include circuits/sequencer_routed.spice
.include benches/step_guide.spice
* this deck keeps the 1e-3 of the block benches, where the other whole-modulator runs converge to
* 0.2 %. At 2e-3 the run at tt with the routed sequencer stopped with 'timestep too small' at
* 879 ns, on the third CLK rise after EN, which raises bias_en. At 1e-3 it runs to the end.

.control
set num_threads=1
save i(vdd) v(ready) v(xdut.bias_en) v(xdut.clk_en)
tran 1n 4.6u 0 10n uic
* with the clock running, then with it held low
meas tran irun avg i(vdd) from=2.2u to=3.2u
meas tran istop avg i(vdd) from=3.6u to=4.6u
meas tran bias_en_max max v(xdut.bias_en) from=2.2u to=4.6u
meas tran ready_max max v(ready) from=2.2u to=4.6u
let idd_ua = -irun*1e6
echo "idd_ua = $&idd_ua"
let idd_ua = -istop*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
