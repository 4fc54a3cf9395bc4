# rodeo-wake

rodeo-wake is a second-order single-bit delta-sigma modulator hard macro for IHP SG13G2 at
1.2 V. It samples a 1.0 Vpp differential input at 5.12 MHz, 128 times the 20 kHz band of the
vibration and acoustic channel of a condition-monitoring chip, and returns a bitstream on
DOUT. It sleeps with its bias off and its clocks stopped, and wakes on EN with READY raised
64 clock cycles after EN is sampled high.

Nothing in the loop switches a node that sits mid-rail, because an SG13G2 switch of either
type will not conduct there at 1.08 V, ss and -40 C. The integrators are reset-opamp
integrators. Each is a pseudodifferential pair of two-stage opamp halves whose reset loop
holds a switched-capacitor floating source, so that the output is parked near VDD in reset.
The input enters through Rin onto Cs1, which is shared with the first DAC, and every Ci
switch sits on a summing node held 0.1 V above VSS. Common-mode feedback is capacitive and
external to the opamps. The loop coefficients are a1 = b1 = 0.25 and a2 = b2 = 0.5.

## Block diagram

```
 one side shown; the other side mirrors it

        Rin       Cs1                Ci1           Cs2                Ci2
 INP ──/\/\──┬─────||──┬──(s1)──sw───||──┐  ┌──────||──┬──(s2)──sw───||──┐
             │         │                 │  │          │                 │
   VREFP ──sw┤ DAC1    └──[A1 half]──────┴──┤  DAC2 ─||┤──[A2 half]──────┴── Rc ─► comparator
   VREFN ──sw┘          reset network 1        (Cdac2)   reset network 2            │ done
                         Cf a/b, CM caps                 Cf a/b, CM caps, dc shift   ▼
 CLK ───────────────────────────────────────────────────────────────────────► phase generator
                                                                                p1 p2 latch
  comparator ─► FF1 (end of p1) ─► DOUT, DAC2 latch (open in p2) ─► DAC2
                 └─► FF2 (start of p1) ─► DAC1
 EN, RST_N ─► sequencer ─► bias_en, hold, clk_en, READY ─► bias, phase generator, integrators

 on the chip, after the macro:
 DOUT, READY, CLK ──► decimator ──► pcm[23:0], valid
 rate[1:0], rst_n ──┘  clock gate ─► 3 integrators at CLK ─► 3 combs at CLK / R ─► shift
```

## Results

The complete list of unmet rows and unbuilt parts, with their reasons, is `signoff/pending`.

The datasheet, with the operation of the macro and its plots, is `doc/datasheet.rst`.

The figures below are from the sign-off run `signoff run signoff/modulator.toml`, as `make test`
runs it within a `.ci/run` on a clean clone of f898348, on the 8-core machine that runs CI. Both
configurations gave SIGNOFF PASS in that run. In it the first integrator is
simulated as extracted from its drawn
layout, and every other block is schematic. Every block bench takes its bias currents from the
macro's bias block at the corner, through the same mirrors and lines as in the macro. The integrator's own configuration, `signoff run
signoff/integrator1.toml`, gives the same settle figures. The model rows come from the Python
model of the loop (`doc/model.rst`) with its parameters from block runs at the corner.

| Specification row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| sndr_model (model bench, model, -6 dBFS) | 68 dB | 69.5 dB | 70.8 dB | 68.7 dB | met |
| dc_density (dc bench, x = -0.25, 0, +0.25) | 2 % FS | 0.75 % | 0.75 % | 0.75 % | met |
| int1_settling (settle bench, extracted) | 80 ns | 59.2 ns | 77.9 ns | 69.0 ns | met |
| comparator_resolve (comparator bench) | 20 ns | 3.65 ns | 5.69 ns | 3.11 ns | met |
| active_power (dc bench, x = 0) | 1.7 mW | 1.46 mW | 0.84 mW | 2.46 mW | met at tt, where it is stated |
| sleep_current (sleep bench, routed sequencer, CLK running and held low) | 10 uA | | | 4.34 uA | met |
| wake_time (wake bench, extracted first integrator) | 10 us | 1.95 us | 2.14 us | 2.14 us | met |
| dc_transfer_tt (dc bench, x = +-0.125, +-0.375) | 2 % FS | 0.72 % | | | met |
| model_agreement (dc bench, block-run model against transistors, x = -0.25, 0, +0.25) | 1 % FS | 0.39 % | 0.39 % | 0.39 % | met |
| dc_density_mismatch (dc bench, 8 fixed seeds, x = 0) | 2 % FS | 0.75 % (worst of 8) | | | met |
| stability (stability bench, 8 loops) | 45 deg | 68.0 deg | 71.1 deg | 64.2 deg | met |
| bias_startup (startup bench) | 5 us | 0.80 us | 1.12 us | 0.77 us | met |
| logic_bench, logic_reset (logic bench) | 0 | 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack (flow bench, worst of the slow and fast libraries) | 0, 0 ns, 0 ns | 0, 58.12 ns, 0.12 ns | | | met |
| sndr_model_stretch (stretch, model) | 74 dB | 69.5 dB | 70.8 dB | 68.7 dB | missed |
| noise_stretch (stretch, model, estimated from .noise) | 35 uV | 56.4 uV | 47.2 uV | 65.3 uV | missed |
| comparator_offset (stretch, 30 samples at tt) | none | -39.0 to +37.1 mV, 3 sigma | | | reported |
| int1_area (stretch, drawn first integrator) | none | 118,312 um2 | | | reported |
| step_guide_margin (project row, dc bench, x = -0.25, 0, +0.25) | 1 ns | 3.37 ns | 1.98 ns | 3.40 ns | met |
| step_guide_margin_tt, step_guide_margin_mismatch (project rows, the other dc runs) | 1 ns | 3.41 ns, 3.10 ns | | | met |

Each dc figure is the worst over the inputs of its row. The dc benches measure the input they
applied at the pins, -0.1247 V differential at x = -0.25, and count the ones in 256 cycles
after READY: at tt 82, 98, 113, 128, 144, 160 and 175 ones for x = -0.375, -0.25, -0.125, 0,
0.125, 0.25 and 0.375, where the ideal counts are 80, 96, 112, 128, 144, 160 and 176. The
eight mismatch samples at x = 0 gave 127 to 130 ones. At x = -0.25, 0 and +0.25 the runs at ss
gave 98, 129 and 160 ones and those at ff 98, 129 and 159. At the end of the last converted p1 the reset
levels lie between 0.832 V (ss) and 0.988 V (ff). The power at ff is at 1.32 V, where
the row does not apply. Each dc run also makes the model's block runs at its corner and runs the model of
sndr_model from READY at the input measured at the pins (`doc/model.rst`, model agreement).
It gives the transistors' count in 14 of the 21 dc runs and is one count off in the other seven
(x = -0.25 at tt, ss and ff, x = 0.25 at ff, and three of the mismatch samples).

The model's in-band noise is an estimate from .noise, since ngspice has no periodic noise
analysis. The opamp halves' noise dominates it, and the reference of each half's second input
made 43 % of that noise until the two halves of each integrator were joined at their reference
(design notes, model SNDR at ff), which raised the model SNDR at ff from 67.5 dB to 69.1 dB.

The least phase margin is that of the first integrator's integrating loop at every corner.
The extraction of the first integrator puts 228 fF of wiring on each opamp output and 113.5 fF
on each summing node, where the schematic's estimates are 80 fF and 40 fF. The phase
generator, which gates no row, gave a latest end of p1 of 24.4, 40.4 and 15.3 ns after CLK
fall in its time-out cycles and a shortest p2 of 71.2, 53.4 and 81.1 ns at tt, ss and ff
(phases bench on the bias block, `signoff sim`, schematic). The crossings of
the specification's ranges outside the sign-off corners are in `doc/crossings.rst`.

## Layout

![first integrator](doc/integrator1.png)

The first integrator is drawn by `layout/integrator1.py`, a KLayout script on the kit's
PCells, and `make layout` writes `build/gds/integrator1.gds`. The picture above is made from
that GDS by `scripts/layout_png.py` (`make layout-png`). The block is 424 um by 279 um.

The capacitor array in the middle holds every capacitor of the two sides that scales a charge:
Cs1, Ci1, the four floating capacitors and the four common-mode capacitors, as 46 units of
1 pF in six rows of eight, inside a ring of narrow dummies. Ci1 and the floating capacitors
have their centroids at the array's centre. Cs1 and the common-mode capacitors are single units
and sit at mirrored places, since the mirror image at the axis swaps the two sides. The units'
plates are wired down to horizontal tracks between the rows, which leave the array towards
their own side. The track order reads the same from either side, so that both sides see the
same couplings.

Side p is drawn to the left of the array and side n is its mirror image. Each side stacks rows
of the opamp half (nmos, pmos, resistors, capacitors), the switches of the summing node, the
reset network and the DAC branch, and the input resistor. The switch rows sit level with the
summing node's exit from the array. Metal2 drops from each device reach metal3 tracks between
the rows, and vertical metal4 lines beside the array join a net's tracks, the array's exits
and the bus of shared signals along the bottom. Outside the array the summing node runs between
grounded tracks and grounded vertical lines. The bias line sits on the axis below the array.
Every device is drawn in the fewest fingers that keep each finger at 10 um or less, the widest
that the kit's MOS model covers (design notes, fingers of the first integrator).

| Figure | Value | Run |
|---|---|---|
| DRC (kit KLayout deck) | no error | `signoff run signoff/integrator1.toml` |
| LVS | match | same |
| Area (int1_area) | 118,312 um2 | same |
| MOS instances in the extraction | 145, one for each finger | `signoff extract signoff/integrator1.toml integrator1` |
| Wiring on each summing node | 113.5 fF, 70 fF of it to ground | same |
| Wiring on each opamp output | 228 fF | same |

## Running it

The modulator at typical, converting a DC input of 0.25 of full scale, with its bitstream and
ones-density (18 to 20 CPU-minutes for each dc run in the sign-off run, with the model's block
runs at the corner beside it):

    make demo VIN=0.25

The tests, which run the project's pytest suite, then `signoff run signoff/integrator1.toml` and
`signoff run signoff/modulator.toml` side by side, and print the modulator's verdict last:

    make test

`signoff` is the project's sign-off tool and must be installed on the machine. Its verdict is
its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. `.ci/run` installs the packages the project uses and
calls `make test`, which first builds the first integrator's GDS (`make layout`) and the
co-simulation image of the sequencer (`make cosim`).

Other targets:

| Target | What it does |
|---|---|
| `make synth` | synthesises the sequencer onto the kit's standard cells and regenerates `circuits/sequencer.spice` |
| `make routed` | converts the flow's routed sequencer netlist into `circuits/sequencer_routed.spice`, the view that the sleep bench simulates, running the flow first where its netlist is missing or older than its inputs |
| `make logic-bench` | the sequencer's self-checking testbench on the RTL and on the synthesised netlist, including a start from each of the 1024 states of its flops |
| `make decimator-bench` | the decimator's testbench and reset test on the RTL |
| `make decimator-flow` | the decimator through the kit's OpenROAD flow, then its testbench on the synthesised and routed netlists |
| `make decimator-plot` | the decimator's datasheet figures from the model, and `doc/decimator_spectrum.png` |
| `make decimator-cases` | the decimator testbench's cases from the decimator and loop models |
| `make flow` | the sequencer through the kit's OpenROAD flow, in `build/flow`, printing the flow rows' figures |
| `make l3` | a dc run from power-up against one that starts after a sleep entered with a large state |
| `make timestep-case` | the first 3 us of the dc run at ss and 0.25 of full scale, the first case that stopped with 'timestep too small' |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to `doc/crossings.rst` |
| `make cpu-probe` | the dc deck at typical for 20 us, printing CPU-seconds per simulated microsecond in wake and in conversion, and the timepoints and Newton iterations of a converted cycle |
| `make wide-dc` | dc runs at x = -0.75 and +0.75 at ss and at ff with 1.08 V, outside CI, printing each integrator output's lowest and highest value over the 256 converted cycles against its reset level |
| `make layout-png` | the layout picture in `doc/` |
| `make datasheet-plots` | the datasheet's plots in `doc/`, from the run folders that `make test` leaves in `build/signoff` |

The whole-modulator benches (dc, wake, sleep) include `benches/step_guide.spice`, sources
that drive only their own loads and put breakpoints every nanosecond or less where the phase
generator, comparator and flip-flops switch. The decision windows start two cycles before READY,
because the comparator is held off under hold, and the cycles of a wake and hold have windows
of their own around the time-out. These decks converge to a relative tolerance of 2e-3, where
the block benches keep 1e-3 (design notes, Newton iterations of the whole-modulator runs). The
kit's MOS model has no voltage
limiting, and a long timestep across a logic edge can end a run with 'timestep too small' (design
notes, timestep too small in the whole modulator). The dc and wake benches take the sequencer as
a co-simulation of its RTL behind kit cells (`benches/sequencer_cosim.spice`); the sleep bench
keeps its transistor netlist, since its row includes the sequencer's own current.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, 0.55 V common mode, 0.25 V peak per side at full scale |
| VREFP, VREFN | input | references, 0.80 V and 0.30 V, decoupled inside the macro |
| CLK | input | 5.12 MHz, 50 % duty |
| EN | input | high to wake, low to sleep |
| RST_N | input | asynchronous reset of the sequencer, active low |
| DOUT | output | bitstream, valid from READY, changes at the end of each p1 |
| READY | output | high 64 cycles after EN is sampled high, never high while EN is low |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Blocks

Each block is one file in `circuits/`, a hand-written SPICE subcircuit on sg13_lv devices,
cap_cmim and rppd.

| Block | Subcircuit ports | Function |
|---|---|---|
| `opamp_half` | in out ref ibias pd vdd vss | One half of the pseudodifferential two-stage opamp. PMOS input pair whose second gate is held at an I x R reference near 0.1 V (ref, joined between the two halves of an integrator), NMOS mirror load, Miller-compensated NMOS second stage. |
| `reset_network` | sump sumn outp outn p1 p1b p2 p2b hold holdb vrefp vrefn vdd vss | Two floating capacitors per side, one in the reset loop and one refreshed, also under hold, and the capacitive common-mode feedback of one integrator. |
| `dac_branch` | plate bitb en enb vrefp vrefn vdd vss | Puts a plate on VREFP (PMOS pair, bitb low) or VREFN (NMOS pair, bitb high) while en is high, and releases it otherwise. |
| `integrator1` | inp inn outp outn vrefp vrefn p1 p1b p2 p2b d1 d1b hold holdb ibias pd vdd vss | Rin, Cs1, Ci1 with their switches, DAC1, two opamp halves, reset network and bias line. |
| `integrator2` | inp inn outp outn vrefp vrefn p1 p1b p2 p2b d2 d2b hold holdb ibias pd vdd vss | Cs2, Ci2, Cdac2 driven by two DAC branches, dc-shift capacitors, two opamp halves, reset network. |
| `comparator` | inp inn outp outn done latch ibias pd vdd vss | Current-mode comparator with 100 kohm rppd inputs, 4:1 mirrors cut in their drains in reset, a latch whose reset lets go after the mirrors connect, and `done`. |
| `feedback_ff` | d q qb clk clkb vdd vss | Transmission-gate flip-flop, FF1 and FF2. |
| `feedback_latch` | d q qb en enb vdd vss | Transmission-gate latch that holds the DAC2 bit during p1. |
| `phase_gen` | clk clk_en done p1 p1b p2 p2b latch ibias vdd vss | Non-overlapping phases, p1 ended by `done` or a bias-referenced time-out, idle when clk_en is low. |
| `bias` | en ibias_a1 ibias_a2 ibias_cmp ibias_ph vdd vss | Beta multiplier on rppd with start-up and power-down, four 10 uA outputs. |
| `sequencer` | clk en rst_n bias_en hold clk_en ready vdd vss | `rtl/sequencer.sv`, synthesised to kit cells in `circuits/sequencer.spice` (generated). |
| `modulator` | INP INN VREFP VREFN CLK EN RST_N DOUT READY VDD VSS | The macro. Under hold the comparator's latch input is gated off, so the fed-back bit stays 0 while the reset levels settle. |

The ports are those of the plan but for two changes. The plan's VCM pin and the `vcm` port of
the integrators and reset networks are removed. Nothing in the loop may switch or refresh a node
to a mid-rail reference, since no switch conducts there at ss, 1.08 V and -40 C, and the
common-mode target of each integrator is set by the refresh references instead. The input common
mode is the source's own. The Ci clear under hold is the Ci switch's hold-gated twin, which keeps Ci across the reset
loop at the floating-source charge. A clear to a low reference would start the first
integration at the reset level plus the summing-node level, outside the output range.

## Sequencer

| State | bias_en | clk_en | hold | READY | Leaves on |
|---|---|---|---|---|---|
| SLEEP | 0 | 0 | 1 | 0 | EN high after the two synchroniser flops |
| WAKE | 1 | 1 | 1 | 0 | the 64th gated clock edge after EN was synchronised, or EN low |
| RUN | 1 | 1 | 0 | 1 | EN low |

READY rises on the 66th CLK rise after the EN edge. RST_N low or EN low clears the state and
the synchroniser at once, with a synchronised release. RUN is decoded from the run flag and
the wake flag together, and READY is RUN with EN high, so that no state of the flops can hold
READY high while bias_en is low (design notes, sequencer power-up state). RST_N must be held
low from power-up until VDD is within its range. The wake flag, the 6-stage ripple counter and
the run flag are clocked through the kit's clock gate (sg13g2_lgcp_1), which is enabled by the
synchronised EN until RUN, so the gated clock stops in RUN. The synthesised netlist has 380 transistors and the routed one 576.

`make flow` (`flow/run.sh`) takes `rtl/sequencer.sv` through the kit's stock OpenROAD flow
scripts for ihp-sg13g2, with the flow's own synthesis, and routes it into a block of 95.04 um
by 98.28 um whose core is 59.52 um by 60.48 um. The routed block holds 69 cells besides its
fillers: 10 flip-flops, the clock gate, 10 other logic cells, 39 clock buffers and 9 port and
repair buffers, two of them hold delay cells, 1029 um2 in all, or 29 % of the core. The flow times the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries in one session, with derates of 5 %
early and late on cells and wires and the parasitics extracted from the routed layout.

| Figure | Value |
|---|---|
| Router and kit DRC violations | 0 |
| Worst setup slack | 58.12 ns (bound of half a period on EN and RST_N to READY) |
| Worst hold slack | 0.12 ns, fast corner |
| Flow time | 77 s of wall time, 87 CPU-seconds, on 2 threads |

The constraints are `flow/sequencer.sdc`: CLK at 195.3 ns, a clock on the gate's output, one
on each ripple register, and EN and RST_N as asynchronous inputs. The kit's DRC deck runs
without its global density rules, which belong to the finished chip (design notes, density
rules on the sequencer block). The flow's own lvs target fails as installed and is not run.

## Decimator

`rtl/decimator.sv` is a sinc-cubed decimator in Hogenauer form that sits after the macro on the
chip. It takes DOUT and READY at each CLK rise and returns 24-bit PCM words at 160, 80 or 40
kS/s (R = 32, 64 or 128). A DC input x reads as x * 2^22 at every rate. The three integrators
run at the bit rate and the three combs at the word rate, in 22-bit wrap-around arithmetic. The
integrators count ones, so that a word lies in [0, R^3] and the register never folds the two
ends of the range together, and the output is that word shifted left by 23 - 3 log2 R with 2^22
taken off. The filter's clock passes the kit's clock gate (sg13g2_lgcp_1), instanced by hand as
in the sequencer and read by synthesis as a black box from the Liberty. READY opens the gate,
and the gate stays open for one rise after READY falls, which clears the filter. The clock is
stopped from then on until READY rises again. READY falls with EN at any time, so valid is
taken from the register that delivers a word and from the run flag together, to avoid a valid
held high with the clock stopped if the registers take READY apart at the end of a word.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the macro's CLK, 5.12 MHz |
| rst_n | input | 1 | asynchronous reset, active low, released on clk |
| ready | input | 1 | the macro's READY, low clears the filter |
| dout | input | 1 | the macro's DOUT, 1 counts as +1 and 0 as -1 |
| rate | input | 2 | R = 32, 64 and 128 for 0, 1 and 2, and 3 behaves as 2 |
| pcm | output | 24 | two's complement, x * 2^22 for a DC input x, held while no word is delivered |
| valid | output | 1 | high for one CLK cycle with each new word |

Bit 1 is the one taken at the first rise at which READY is high, and word k is the filter's
output after bit kR. pcm and valid change at the rise that takes bit kR. Word 3 is the first
delivered, since its window is the first that lies wholly after READY. A change of rate that is
taken while READY is high starts a new run in the same way, with that rise's bit as bit 1. A
change between 2 and 3 is no change. While READY is low, valid is low and pcm holds its last
word.

The Python model `model/decimator.py` holds the same arithmetic and the rise-by-rise behaviour,
and writes the testbench's cases (`tests/cases/decimator/make_cases.py`, `make
decimator-cases`). `tb/decimator_tb.sv` compares every rise's valid and pcm with the model's,
counts unknown outputs from the power-up reset on, and checks on the RTL that the filter's
clock rises exactly when it should. Its cases are the loop model's -6 dBFS sine at each rate,
DC inputs of 0, +0.25 and -0.25 of full scale, READY falling in the middle of a word and rising
again, rate changes while running, rst_n in the middle of a word, and full scale both ways at
R = 128.

### Results

The figures below are from `signoff sim signoff/modulator.toml decimator` and `signoff sim
signoff/modulator.toml decimator_flow` on these sources. The model figures come from `make
decimator-plot` (`scripts/decimator_figures.py`), with the ideal loop model and its noise off.

| Specification row | Limit | Value | Source | Status |
|---|---|---|---|---|
| decimator_bench (decimator bench, 10 cases) | 0 | 0 | RTL | met |
| decimator_reset (decimator bench) | 0 | 0 | RTL | met |
| decimator_gate_bench (decimator_flow bench, 10 cases on each netlist) | 0 | 0 | synthesised and routed netlists | met |
| decimator_gate_reset (decimator_flow bench) | 0 | 0 | synthesised and routed netlists | met |
| decimator_flow_violations, decimator_flow_setup_slack, decimator_flow_hold_slack (decimator_flow bench, worst of the slow and fast libraries) | 0, 0 ns, 0 ns | 0, 50.60 ns, 0.12 ns | routed netlist | met |

| Figure | R = 32 | R = 64 | R = 128 | Source |
|---|---|---|---|---|
| SNDR of the -6 dBFS sine at the decimated output | 79.5 dB | 77.5 dB | 73.4 dB | model |
| SNDR of the same bitstream through an ideal 20 kHz filter | 80.0 dB | 80.0 dB | 80.0 dB | model |
| Cost of aliasing and droop | 0.5 dB | 2.5 dB | 6.6 dB | model |
| First word, CLK rises after the rise that takes bit 1 | 96 | 192 | 384 | RTL, decimator bench |

### Flow

`make decimator-flow` (`flow/run.sh decimator`) takes `rtl/decimator.sv` through the kit's
stock OpenROAD flow with `flow/decimator.mk` and `flow/decimator.sdc`, in
`build/flow_decimator`, and then runs the testbench on the flow's synthesised netlist
(`1_2_yosys.v`) and routed netlist (`6_final.v`) with the kit's cell models. The kit's cell
models carry no delays, so these runs check the netlists' function, and their timing is left to
the flow's own analysis. The block is 237.12 um by 238.14 um, with a core of 201.6 um by 200.34
um. The flow maps for area (ABC_AREA), times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries in one session with derates of 5 % early and late, and extracts the parasitics from
the routed layout. `make flow` still runs the sequencer alone, with the same figures as before
(0 violations, 58.12 ns and 0.12 ns).

| Figure | Value |
|---|---|
| Router and kit DRC violations | 0 |
| Worst setup slack | 50.60 ns, slow corner, DOUT (at 0.7 of a period) to pcm |
| Worst hold slack | 0.12 ns, fast corner, READY to the phase counter |
| Cells besides fillers | 1883: 167 flip-flops, the clock gate, 1540 other logic cells, 41 clock buffers, 21 clock inverters and 113 port and repair buffers |
| Cell area | 23,021 um2, 57 % of the core |
| Worst register-to-register path | 9.04 ns at the slow corner with the derate, so the registers would close at 110.6 MHz |
| Flow time | 209 s of wall time, 280 CPU-seconds, on 2 threads |

The constraints are CLK at 195.3 ns, DOUT at 0.7 of a period after the rise (the end of p1 is
at most 0.64), and READY, rate and rst_n at 0.3 of a period as synchronous inputs. The clock
reaches the filter through the gate, so no clock of its own is declared there.

`make demo` also prints the words that the decimator's model makes of the dc run's
bitstream at R = 32, from word 3 on, and their mean against x * 2^22. The 256 bits of a dc run
give six such words.

## CPU

Measured on the 8-core machine that runs CI, one ngspice thread per run. A dc run simulates
the whole modulator for 63.6 us: 0.3 us before EN, 66 cycles of wake and 258 cycles of
conversion.

The whole `.ci/run` of these sources on a clean clone, with an empty HOME, took 486.8
CPU-minutes (483.4 user and 3.4 system, from `time`) in 68.1 minutes of wall time, and both
configurations gave SIGNOFF PASS. `scripts/cpu_by_bench.py watch` sampled every ngspice
process of that run from /proc and read each run's folder:

| Part of that run | Runs | CPU-minutes |
|---|---|---|
| dc bench: the whole modulator at 13 inputs and corners and 8 mismatch samples | 21 | 404.9, 17.9 to 19.9 each |
| dc bench: the model's block runs beside each (comparator offset, phases, settle, opamp) | 84 | 13.5, 0.64 for each dc run |
| wake bench: two starting charges at tt, ss and ff | 6 | 40.0 |
| comparator_offset bench, 30 samples | 30 | 5.0 |
| comparator bench | 3 | 4.1 |
| model bench at tt, ss and ff, and under its fault | 30 | 2.2 and 1.7 |
| sleep bench at ff | 1 | 2.2 |
| settle bench in both configurations, startup and stability benches (with its fault) | 15 | 4.4 |
| the rest: packages, layout, co-simulation image, pytest, both flows, the logic and decimator benches, DRC, LVS and extraction | | 8.8 |

Four earlier clean-clone runs of the same dc and wake simulations, without the block runs,
took 440.1, 421.3, 414.8 and 429.5 CPU-minutes in 58.0 to 60.7 minutes, with 362.6 to 378.7 in
the 21 dc runs (17.3 to 19.0 each) and 35.3 to 39.4 in the six wake runs. The runs differ by
6 % and more on the same simulations: the wake runs, unchanged, took 13 % more in this run than
in the one before, and the dc runs 10 % more. A second clean-clone `.ci/run`, an hour later, of
the same simulations with the datasheet and these tables updated took 445.4 CPU-minutes (442.3
user and 3.1 system) in 61.5 minutes, with the same figures in every row: 366.8 in the 21 dc
runs (16.8 to 18.5 each), 12.7 in their block runs and 38.6 in the six wake runs. The clean-clone
run of f898348 that gives the results table took 535.5 CPU-minutes (532.7 user and 2.9 system)
in 85.9 minutes, with other simulation work running beside it on the machine for most of that
time, so its CPU is not comparable with the runs above. A clean-clone `.ci/run` of 7887934
(the same circuits and benches, documents only after f898348), with nothing else on the
machine, took 495.5 CPU-minutes (493.0 user and 2.5 system) in 68.6 minutes, both configurations
at SIGNOFF PASS with the same figures. `make cpu-probe` on 3f38a5d and on 7887934, run side by
side, gave 16.59 and 15.56 CPU-seconds per microsecond in the wake, 17.95 and 17.96 in the
converted cycles, 382.2 and 383.0 accepted timepoints and 1353 and 1350 Newton iterations a
converted cycle, so the ramped references at the start of the dc deck leave the cost of a
converted cycle as it was.
A clean-clone `.ci/run` of de4f7ec (documents only after 7887934, so the same circuits,
benches and settings), with nothing else on the machine, took 462.4 CPU-minutes (460.0 user
and 2.4 system) in 64.0 minutes, both configurations at SIGNOFF PASS, with the worst, least
and greatest figure of every row in its report as the results table gives them. `make
cpu-probe` was not run on de4f7ec: the probe runs the dc deck, which is the one of 7887934
above, so before and after that change are one probe.

`make cpu-probe` at three states of the sources, run side by side on the same machine beside
the end of the first of the earlier sign-off runs (the dc deck at tt and x = 0.25 for 20 us):

| Sources | Wake, CPU-s per us | Conversion, CPU-s per us | Timepoints per converted cycle | Newton iterations per converted cycle | Whole `.ci/run` on a clean clone |
|---|---|---|---|---|---|
| before: the guide of attempt 5, a relative tolerance of 1e-3, the first integrator extracted in 179 MOS instances | 21.92 | 17.37 | 386.2 | 1491 | 478 and 540 CPU-minutes |
| the guide of attempts 9 to 11, 2e-3, 145 MOS instances | 12.93 | 13.33 | 328.4 | 1218 | 398 CPU-minutes |
| these sources: the same with 0.5 ns corners through the start of p2 and after the CLK rise | 14.34 | 15.24 | 382.2 | 1350 | 440 CPU-minutes, 486.8 with the model's block runs beside each dc run |

What made each difference (design notes, CPU of the whole-modulator runs and timestep guide
windows):

- Wake, 21.9 to 12.9: no decision windows before READY, since the comparator's latch is held
  off under hold, and corners under hold only around the time-out (attempt 9), with the
  tolerance and the fingers below.
- Conversion, 17.4 to 13.3: the relative tolerance of 2e-3 instead of 1e-3, 16 % fewer Newton
  iterations (attempt 10), and the first integrator drawn in 145 fingers instead of 179
  (attempt 11), since every iteration evaluates every PSP instance.
- Back up to 14.3 and 15.2: corners 0.5 ns apart up to 17.5 ns after the CLK fall and through
  the 9 ns after the CLK rise, after two clean-clone runs stopped with 'timestep too small' at
  the start of p2 at ss and the start of p1 at ff. That adds 54 timepoints and 132 iterations
  to a converted cycle, and it is what lets every run complete.

The whole-run figures of the three rows come from different days. The probe of the middle row
gave 20.9 and 23.5 CPU-seconds per microsecond on another machine of the same kind, 60 % more
than here, so only the side-by-side probes compare the sources.

| Other runs | CPU |
|---|---|
| a leaner phase generator, flip-flops and latch (102 MOS instances instead of 144), clean-clone `.ci/run` (attempt 12, not kept) | 334 CPU-minutes, in a run whose dc run at tt and x = 0.375 stopped with 'timestep too small' |
| whole modulator with the transistor sequencer, no timestep guide, schematic first integrator, tt | about 15 CPU-seconds per simulated microsecond, every run stopping with 'timestep too small' |
| the integrators, comparator and flip-flops with ideal phases, bias and references (scratch) | 3.9 CPU-seconds per microsecond |
| `make timestep-case` (first 3 us at ss), beside the end of the sign-off run | reached 3 us in 57 CPU-seconds |
| `make flow` and `make decimator-flow` on 2 threads (their sections above) | 87 and 280 CPU-seconds |
| pytest, 292 tests | 12 CPU-seconds |

The plan's budgets of 4 CPU-minutes for each dc run and 120 for the whole sign-off run, and
the 200 CPU-minutes within which a 2-core machine would finish CI's two hours, are not met: a
dc run costs four to five times its budget, and the dc runs with their block runs are 86 % of
the whole. The item is in `signoff/pending` with its new target. On a 2-core machine the run
would take about 4 hours of wall time. On the 8-core machine it left 52 minutes of CI's limit.
