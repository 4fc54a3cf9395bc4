whole macro waking from a set floating-capacitor charge, one case of the wake bench
* benches/wake_cases.py runs it twice and sets wake_vf0 and wake_ten: every floating capacitor at
* 0 V with EN raised at a clock fall, and at 1 V with EN raised half a period later, at a clock rise.
* The co-simulated sequencer cannot be restarted within one ngspice run, hence one run a case.
.param tck={1/fclk}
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

vclk clks 0 pulse(0 {vdd} {tck/2} 0.5n 0.5n {tck/2-0.5n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_4
vrst rsts 0 pwl(0 0 100n 0 101n {vdd})
xbrst rst_n rsts vdd 0 sg13g2_buf_4
ven ens 0 pwl(0 0 {wake_ten} 0 {wake_ten+1n} {vdd})
xben en ens vdd 0 sg13g2_buf_4

xdut inp inn vrefp vrefn clk en rst_n dout ready vdd 0 modulator
xlout doutl dout vdd 0 sg13g2_buf_1
xlrdy readyl ready vdd 0 sg13g2_buf_1

* the first integrator's extraction comes from signoff, the other blocks as drawn in circuits/
.include circuits/modulator.spice
.include circuits/integrator2.spice
.include circuits/opamp_half.spice
.include circuits/reset_network.spice
.include circuits/dac_branch.spice
.include circuits/bias.spice
.include circuits/phase_gen.spice
.include circuits/comparator.spice
.include circuits/feedback_ff.spice
.include circuits/feedback_latch.spice
* The sequencer is the co-simulation of its RTL behind kit cells, as in the dc runs. Its
* transistor netlist ends the run at ff within 4 us, at a CLK edge where the ripple counter's
* flip-flops all switch inside one Newton step; the sleep deck keeps the netlist.
.include benches/sequencer_cosim.spice
.include benches/step_guide.spice
* the whole-modulator runs converge to 0.2 %, which saves a tenth of their CPU. Against 1e-3 and
* 5e-4 the bits come in another order after some tens of cycles, as they do between those two, with
* the running count within one and the power within 0.01 % (design notes, tolerance of the
* whole-modulator runs)
.option reltol=2e-3

* floating capacitors: top plates at wake_vf0, bottom plates at 0
* the first integrator is the flat extraction, where xrn/fatp becomes xrn_fatp
.ic v(xdut.xi1.xrn_fatp)={wake_vf0} v(xdut.xi1.xrn_fatn)={wake_vf0} v(xdut.xi1.xrn_fbtp)={wake_vf0} v(xdut.xi1.xrn_fbtn)={wake_vf0}
+ v(xdut.xi2.xrn.fatp)={wake_vf0} v(xdut.xi2.xrn.fatn)={wake_vf0} v(xdut.xi2.xrn.fbtp)={wake_vf0} v(xdut.xi2.xrn.fbtn)={wake_vf0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vdd_v = $&vddv"
save v(en) v(ready) v(xdut.p1) v(xdut.p2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
save @n.xdut.xbias.xca1a.nsg13_lv_nmos[ids] @n.xdut.xbias.xca1b.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xca2a.nsg13_lv_nmos[ids] @n.xdut.xbias.xca2b.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xccmpa.nsg13_lv_nmos[ids] @n.xdut.xbias.xccmpb.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xcpha.nsg13_lv_nmos[ids] @n.xdut.xbias.xcphb.nsg13_lv_nmos[ids]
tran 1n 22.5u 0 10n uic
let en = v(en)
let ready = v(ready)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
* bias currents at the bias block's outputs, which stay schematic when the first integrator is extracted
let i_a1 = @n.xdut.xbias.xca1a.nsg13_lv_nmos[ids] + @n.xdut.xbias.xca1b.nsg13_lv_nmos[ids]
let i_a2 = @n.xdut.xbias.xca2a.nsg13_lv_nmos[ids] + @n.xdut.xbias.xca2b.nsg13_lv_nmos[ids]
let i_cmp = @n.xdut.xbias.xccmpa.nsg13_lv_nmos[ids] + @n.xdut.xbias.xccmpb.nsg13_lv_nmos[ids]
let i_ph = @n.xdut.xbias.xcpha.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcphb.nsg13_lv_nmos[ids]
set numdgt=15
wrdata wake.txt en ready p1 p2 o1p o1n o2p o2n i_a1 i_a2 i_cmp i_ph
.endc
.end
