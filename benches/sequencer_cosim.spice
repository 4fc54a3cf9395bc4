* sequencer as a co-simulation of rtl/sequencer.sv, for the modulator's dc runs
* needs the image from make cosim, and the kit's standard cells included by the deck
.subckt sequencer clk en rst_n bias_en hold clk_en ready vdd vss

* inputs sensed at mid-supply
ain [%vd(clk vss) %vd(en vss) %vd(rst_n vss)] [clk_d en_d rst_n_d] sequencer_in

aseq [clk_d en_d rst_n_d] [bias_en_d hold_n_d clk_en_d ready_d] sequencer_rtl

* outputs with real edges, then kit drivers
aout [bias_en_d hold_n_d clk_en_d ready_d] [%vd(bias_en_a vss) %vd(hold_n_a vss) %vd(clk_en_a vss) %vd(ready_a vss)] sequencer_out
xbias bias_en bias_en_a vdd vss sg13g2_buf_1
xhold hold hold_n_a vdd vss sg13g2_inv_1
xclk clk_en clk_en_a vdd vss sg13g2_buf_1
xready ready ready_a vdd vss sg13g2_buf_1

.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"] delay=0.3n
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
.ends

* ngspice drops trtol to 1 once an XSPICE device is in the circuit, unless xtrtol is given
.option xtrtol=7
