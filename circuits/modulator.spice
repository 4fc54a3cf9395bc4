.subckt modulator INP INN VREFP VREFN CLK EN RST_N DOUT READY VDD VSS
xseq CLK EN RST_N bias_en hold clk_en ready_int VDD VSS sequencer

* control levels
xipd pd bias_en VDD VSS sg13g2_inv_1
xihb holdb hold VDD VSS sg13g2_inv_2
* The comparator's latch is held in reset under hold, so the fed-back bit stays 0 and the reset
* levels settle to one value instead of moving with each bit's charge on the floating capacitors.
* Its bias stays on, so that its current has settled when hold ends.
xclg latch_cmp latch holdb VDD VSS sg13g2_and2_1

* bias and phases
xbias bias_en ia1 ia2 icmp iph VDD VSS bias
xph CLK clk_en done p1 p1b p2 p2b latch iph VDD VSS phase_gen
xwp1 p1 VSS cparasitic c=60f
xwp1b p1b VSS cparasitic c=60f
xwp2 p2 VSS cparasitic c=60f
xwp2b p2b VSS cparasitic c=60f

* loop filter
xi1 INP INN o1p o1n VREFP VREFN p1 p1b p2 p2b d1 d1b hold holdb ia1 pd VDD VSS integrator1
xi2 o1p o1n o2p o2n VREFP VREFN p1 p1b p2 p2b d2 d2b hold holdb ia2 pd VDD VSS integrator2

* quantiser and feedback
xcmp o2p o2n cp cn done latch_cmp icmp pd VDD VSS comparator
xff1 cp q1 q1b p1b p1 VDD VSS feedback_ff
xff2 q1 d1 d1b p1 p1b VDD VSS feedback_ff
xlat q1 d2 d2b p2 p2b VDD VSS feedback_latch

* outputs
xbout DOUT q1 VDD VSS sg13g2_buf_2
xbrdy READY ready_int VDD VSS sg13g2_buf_2

* reference decoupling, 40 pF each: a full dac1 step moves vrefp by about 10 mV
xdrp VREFP VSS cap_cmim w=163u l=163u
xdrn VREFN VSS cap_cmim w=163u l=163u
.ends modulator
