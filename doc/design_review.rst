Design review
=============

The plan was reviewed against the specification before design work started, by reviewers
who worked concrete cases through it. The first whole transistor circuit was reviewed again
(cases V1 to V7), then the signed-off circuit (W1 to W6) and the landing that cut its CPU (X1
to X3), and the landing that put the block benches on the bias block (Y1 to Y5). The table keeps each fault they found, its fix, and the bench or test that answers it
here, with its result. Case S1 comes from a second reading of the plan and the
specification.

Figures are transistor runs at the corner named. "The sign-off run" is ``signoff run
signoff/modulator.toml`` of these sources, as ``make test`` runs it. In that configuration
the first integrator is its extraction from the drawn layout and every other block is
schematic. Other figures name their ``signoff sim`` or ``signoff run`` command.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Case
     - Severity
     - Failing case and fix
     - Bench or test
     - Result
   * - R1
     - serious
     - The input charge taken by Cs1 in reset lands on the floating capacitor and moves the first reset level. Cf1 is 8 pF and Cf2 5 pF per side.
     - dc bench prints the reset level of each side at the end of its reset phase
     - Reset levels at the end of the last converted reset phase, from the dc runs of the sign-off run at inputs 0 and +-0.25 of full scale: first integrator 0.832 to 0.988 V, second 0.872 to 0.987 V over tt, ss and ff. The first integrator's two sides differ by 45 to 76 mV, with the input and the last bits, which is the charge of this finding. At ss the lowest level, 0.832 V, is 12 mV above the plan's highest integrating output (0.82 V), short of the 50 mV that the plan's Levels table asks; every ss conversion meets its row, and no run has printed an output at the top of its planned swing.
   * - R2
     - serious
     - A bias-referenced hold time spreads 2:1 over corners and shortens p2. p1 ends at the comparator's done plus 3 ns, with a 30 ns time-out.
     - phases bench at tt, ss and ff
     - Phases bench on the bias block (``signoff sim signoff/modulator.toml phases --corner C --schematic``, these sources): the time-out ends p1 24.4, 40.4 and 15.3 ns after the CLK fall at tt, ss and ff and leaves a p2 of 71.2, 53.5 and 81.1 ns, and the decided cycles leave at least 88.5, 83.1 and 90.9 ns. The fix holds for decided cycles only. At ss a time-out cycle leaves less than the 77.9 ns that the first integrator needs (Y2).
   * - R3
     - serious
     - Ci switches on the mid-rail output would not conduct at ss, 1.08 V, -40 C. Every Ci switch sits on the summing node.
     - settle bench at tt, ss and ff, outputs stepped from the reset level to about 0.21, 0.47 and 0.73 V
     - Extracted first integrator on the bias block, sign-off run of the clean-clone ``.ci/run`` of f898348: int1_settling 59.2 / 77.9 / 69.0 ns at tt / ss / ff against 80 ns. The Ci switches conduct at every corner. The fix holds, with 2.1 ns of margin left at ss (Y1).
   * - R4
     - moderate
     - The current through Rc reverses with the A2 output and can starve a comparator input node. Bias currents keep the net current into each node positive.
     - comparator bench through Rc from both ends of the A2 range, either sign, tt, ss and ff
     - Sign-off run of the clean-clone ``.ci/run`` of f898348: comparator_resolve 3.65 / 5.69 / 3.11 ns at tt / ss / ff for 1 mV of either sign at both ends of the range, no wrong decision. The lowest input-node current is 1.10 uA at ss (``signoff sim signoff/modulator.toml comparator --corner ss --schematic`` on the bias block, these sources), so it stays positive.
   * - R5
     - moderate
     - FF1 changing DAC2 on the edge that ends A2's integration is a race. DAC2 is driven from a latch open only in p2.
     - phases bench, DAC2 plate during p1
     - Largest plate move during p1 0.09, 2.37 and 0.07 mV (tt, ss, ff; phases bench as for R2). The plate steps about 65 mV at the end of p1 through the switches' own feedthrough, which is outside the window and listed in the design notes.
   * - L1
     - serious
     - With the sequencer's clock gated in SLEEP, the state register never sees the edge that leaves SLEEP. The clock gate is enabled by a state other than SLEEP or by the synchronised EN.
     - logic bench, EN raised at eight offsets, on the RTL and the synthesised netlist; wake deck
     - READY on the 66th CLK rise after EN at every offset, no failure on RTL or netlist. The wake bench reaches RUN at tt, ss and ff in the sign-off run.
   * - L2
     - serious
     - A single floating capacitor is never refreshed under hold. Two per side, one refreshed while the other is in the loop, also under hold.
     - wake deck, floating capacitors from 0 V and from 1 V, EN at two clock phases, tt, ss and ff
     - Sign-off run: 1.95, 2.14 and 2.14 us at tt, ss and ff against 10 us, the slower of the two starting states, on the extracted first integrator (V4 for the window).
   * - L3
     - serious
     - Without a cleared Ci the first counts depend on the state before sleep. Under hold Ci stays across the reset loop at the floating-source charge.
     - make l3: dc run from power-up against one after a sleep entered with a large state
     - 160 ones from power-up and 160 after the sleep, at tt and 0.25 of full scale, in the two runs that make l3 makes, on the sources before the latest refinement of the timestep guide. The counts agree.
   * - L4
     - moderate
     - EN falling in WAKE was ignored and a stopped clock left the macro in RUN. EN low clears the sequencer asynchronously with a synchronised release, and the phase generator goes idle at once when clk_en falls.
     - logic bench with EN dropped in every WAKE cycle and with CLK stopped first; sleep deck at ff with CLK running and held low
     - No failure on RTL or netlist. Sleep deck at ff: 3.25 uA with CLK running and 2.63 uA with it held low, against 10 uA, entered from WAKE.
   * - L5
     - moderate
     - A reset level of Vvg + 0.8 V leaves too little headroom at 1.08 V. Summing nodes held near 0.1 V, reset level about 0.92 V.
     - stability bench in the reset loops at ss; dc bench printing the reset levels
     - Reset-loop phase margin at ss 85.8 deg (single run). Reset levels 0.832 to 0.988 V in the dc runs of the sign-off run, which leave 0.17 V or more below VDD at every corner (R1 for the margin above the outputs). The summing nodes sit at 0.10 to 0.12 V in the opamp runs; the dc benches do not print them.
   * - B1
     - serious
     - A1 settling was budgeted as linear only, with a 0.7 V step. The A1 pair takes about 600 uA.
     - settle bench at ss
     - 57.1 ns at ss on the extraction against 80 ns, with a 110 ns integrating phase in the bench (see V5).
   * - B2
     - moderate
     - The CPU budget did not count the runs. Each dc run within 4 CPU-minutes, the whole sign-off within 120.
     - CPU table in the README
     - Not met: 17.3 to 19.0 CPU-minutes for each dc run, and 440 CPU-minutes for the whole of a clean-clone ``.ci/run`` (README, CPU). Listed in signoff/pending.
   * - B3
     - moderate
     - The ideal loop misses by one count at +-0.25 and +-0.375 FS, and the error budget must hold 2 % with that. Per-input budget of 1.39 %.
     - dc bench at the four dc_transfer_tt inputs
     - Met in the sign-off run at tt: 0.36, 0.00, 0.72 and 0.33 % of full scale at -0.125, +0.125, -0.375 and +0.375, inside the per-input budget of 1.39 %.
   * - B4
     - moderate
     - One count of divergence is 0.39 %, so an ideal model cannot hold 1 %. The model takes its parameters from block runs.
     - model_agreement
     - The dc bench runs the model of sndr_model from block runs at its corner (W1). Sign-off run of f898348: the same count in 14 of the 21 dc runs and one count apart (0.39 %) in seven, met at every corner and input.
   * - S1
     - moderate
     - Row 7 (wake_time) must hold on the extracted first integrator, but the plan runs it only in the configuration of kind models, where the first integrator stays schematic. The configuration of kind analog for the drawn first integrator must run wake_time and its whole-macro bench at every corner.
     - signoff/modulator.toml gives the first integrator its layout, so its wake, dc and settle benches simulate the extraction at every corner
     - The wake bench on the extraction: 1.95, 2.14 and 2.14 us (tt, ss, ff). The configuration of kind analog holds int1_settling alone, as its locked limits do.
   * - V5
     - moderate
     - The first integrator settled in 85.6 ns at ss. The opamp's 0.1 V reference followed the bias line, which dips by several mV when both outputs step, through a 20 ns filter, and the integrating loop crossed unity near 25 MHz. The reference source now takes its gate through a filter of about 200 ns, the reference capacitor is 1 pF (5 ns), and the Miller capacitor is 1 pF with a 2 kohm nulling resistor.
     - settle bench at tt, ss and ff; stability bench at tt, ss and ff
     - Sign-off run of the clean-clone ``.ci/run`` of f898348, on the bias block: int1_settling 59.2 / 77.9 / 69.0 ns on the extraction and stability 68.0 / 71.1 / 64.2 deg at tt / ss / ff. The fix holds at every corner, with 2.1 ns of settling margin at ss (Y1, W2).
   * - V1
     - serious
     - The dc benches redefined vin_dc = 0 after the header that signoff writes, so every dc run simulated x = 0. The benches give the swept input no default, print the input applied at the macro's pins, and the post-processing takes x from it.
     - dc bench at -0.25 and +0.25 of full scale, tt
     - Sign-off run at tt: -0.1247 and +0.1247 V differential printed (x = -0.2494 and +0.2494), 98 and 160 ones, densities 0.383 and 0.625.
   * - V2
     - serious
     - Every whole-modulator transient stopped with 'timestep too small'. The node voltages become NaN in the kit's PSP junction model when a Newton iteration across a logic edge runs away, and ngspice retries from that iterate (design notes, timestep too small in the whole modulator). The benches include a timestep guide whose breakpoints keep steps short where the logic switches, and the dc and wake benches take the sequencer as a co-simulation of its RTL.
     - ``make timestep-case`` (the first 3 us of the old ss case); every dc, wake and sleep run of the sign-off run
     - make timestep-case reaches 3 us in 57 CPU-seconds. In the sign-off run all 21 dc runs, the six wake runs and the sleep run complete at tt, ss and ff.
   * - V3
     - serious
     - The whole modulator cost about 15 CPU-seconds per simulated microsecond. Each dc run within 4 CPU-minutes, the whole sign-off within 120.
     - CPU table in the README
     - Not met: 16.3 to 17.9 CPU-seconds per simulated microsecond, 17.3 to 19.0 CPU-minutes for a dc run in the sign-off run, and 440 CPU-minutes and 60.7 minutes on 8 cores for the whole of ``.ci/run`` on a clean clone (README, CPU; design notes, CPU of the whole-modulator runs). Listed in signoff/pending.
   * - V4
     - moderate
     - The wake window ended at the figure. The wake deck now runs 22.5 us after EN. A bias current's final value is its mean over the last 2 us; a reset level is judged under hold against the mean of its last eight samples before READY.
     - wake bench at tt, ss and ff
     - 1.95, 2.14 and 2.14 us (sign-off run), in a window that runs 22.5 us past EN.
   * - V6
     - moderate
     - The comparator latch nodes started regeneration 130 to 385 mV below VSS. The mirrors are cut in their drains, the latch reset lets go after them, and a switch between the latch nodes equalises them (design notes, comparator latch reset).
     - comparator bench prints latch_min_v at tt, ss and ff
     - -0.09, -0.17 and +0.006 mV (tt, ss, ff) in the sign-off run, against -385, -262 and -380 mV before.
   * - V7
     - minor
     - Device comments repeated on every device, and the VCM pin did nothing. Reasons stand above a device only where its size needs one; the VCM pin and vcm ports are removed, with the pin table updated.
     - reading
     - Done in the circuit files and README.
   * - W1
     - serious
     - model_diff_pct fits the loop to the same run's integrator states and runs it from that run's own start, so it shows that the difference equations describe the run, not that the block-run model of sndr_model predicts the transistors. The fix is the model of row 1, with its parameters from block runs at the corner, run from the state at READY at the input applied at the pins.
     - model_agreement at x = -0.25, 0 and +0.25 at tt, ss and ff in the sign-off run; tests that halve the block-run gains and double a comparator offset
     - The dc bench is a command bench that runs the model's block runs (comparator offset, phases, settle, opamp) at its corner beside the whole-modulator run, and model_diff_pct compares the transistors with the model of sndr_model from those parameters, started from the state at READY (integrators at their reset levels, the latch's held bit 0) at the input measured at the pins. The fit stays as a diagnostic (``fit_diff_pct``). Sign-off run: 0 % at tt and 0.39 % (one count) at ss and ff, met; the same count in 15 of the 21 dc runs. On the ff block runs, halved gains move the count by one at each of the three inputs and a doubled 15 mV offset by one at x = 0 (design notes, model agreement from the block runs).
   * - W2
     - serious
     - The opamp half is a PMOS pair with an I x R reference on its second input, a plain NMOS mirror and a common-source output stage, where the specification names a low-voltage mirror input and a folded output branch. Its second input, mirror half and reference add noise and current without signal gm, and its summing node follows the bias.
     - 25 recorded attempts with the settle, stability and model benches at tt, ss and ff, and the first integrator drawn and extracted with the candidate (design notes, opamp half with a low-voltage mirror and a folded branch, and opamp half candidate with a class AB second half)
     - Not fixed. A half with a flipped-follower mirror, a folded branch and its summing node set by the pair's own devices centred the outputs near 0.55 V and met stability at every corner, and from the twelfth attempt sndr_model with more margin than the landed half (70.72, 71.85 and 69.38 dB at tt, ss and ff on the schematic). With a class AB source and a strong-inversion pair in the second integrator's half, the candidate of attempt 23 also meets int1_settling on the schematic (77.3, 63.6 and 44.1 ns at ss, tt and ff), but on the extraction of the drawn first integrator it takes 91.8 ns at ss, so the landed half stays (signoff/pending, opamp_half_topology).
   * - W3
     - serious
     - The output common mode follows the summing node, about 0.40 V at ss, so the first integrator's range reaches below the plan's 0.15 V floor at ss and the reset level leaves 0.09 V across the output source at ff with 1.08 V. No bench looks at x = +-0.75.
     - dc runs at x = +-0.75 at ss and at ff with 1.08 V, outside CI
     - ``make wide-dc`` (transistors, extracted first integrator, other blocks schematic): all four runs complete. At ss the first integrator's outputs fall to 0.123 V at the end of p2 (below 0.15 V in 83 of the 256 cycles at x = -0.75) and the second's to 0.129 V (12 cycles), and the first integrator's reset start overshoots to 0.964 V against reset levels of 0.864 to 0.880 V. At ff with 1.08 V the lowest outputs are 0.244 V and 0.297 V, and the second integrator's reset start reaches 1.016 V, 64 mV below VDD, against the plan's 0.12 V of headroom. Ones 36 and 222 at ss and 37 and 220 at ff with 1.08 V (ideal 32 and 224), the loop fitted to each run agreeing on each count (these runs predate the block-run model of W1). Listed in signoff/pending (wide_dc); the fix belongs to the new opamp half of W2. The model's opamp gain is now the least over each integrator's output common mode at the corner (from the settle run, 0.46 V for the first at ss and 0.61 V at ff) and 0.3 V either side: A1 275, 301 and 259 at tt, ss and ff in the sign-off run of f898348, against 362, 424 and 250 at the fixed levels, and sndr_model 69.5, 70.8 and 68.7 dB.
   * - W4
     - serious
     - The settle, stability, comparator, comparator_offset, phases and model benches feed ideal bias currents at every corner, while the bias block gives about 6.5 uA at ss and 15 uA at ff, so rows 3 and 4, stability and the model's block runs at ss and ff are not the macro's. Every block bench is to take its currents from the bias block.
     - settle (also in the first integrator's configuration), stability, comparator, comparator_offset, phases and model benches at tt, ss and ff on the bias block, ``signoff sim`` of each, then the sign-off run
     - Every block bench instantiates the bias block at the corner, with the integrators' lines built as in the integrators. All rows met: int1_settling 59.2 / 77.9 / 69.0 ns, comparator_resolve 3.65 / 5.69 / 3.11 ns, stability 68.0 / 71.1 / 64.2 deg, sndr_model 69.5 / 70.8 / 68.7 dB at tt / ss / ff (sign-off run of f898348). The phases bench at ss puts the time-out 40.4 ns after CLK fall and the shortest p2 at 53.4 ns; the datasheet's phase bounds now give these. The opamp run's dc loop had a second solution at ss on the bias block, mended in the bench.
   * - W5
     - serious
     - A sequencer state with run = 1 and the wake flag 0, entered at power-up without RST_N low or through a runt on EN or RST_N, held READY high with the bias off, and the clock gate, closed by run, never set the wake flag. READY, hold and the clock gate are decoded from run and the wake flag together, and RST_N must be held low until VDD is within 1.08 to 1.32 V.
     - logic bench, the ten flops started in each of their 1024 states with EN and RST_N high, then a clean start, on the RTL and the synthesised netlist; make flow
     - No failure and no unknown output on RTL or netlist. Every state reaches RUN by the 66th CLK rise, READY is never high while bias_en is low, and READY rises on the 66th CLK rise after the clean start. The same testbench on the previous decode gives 17408 failures in each view, all from the 256 states with run = 1 and the wake flag 0. From a state with the wake flag set and the counter part-way, READY still comes early with the bias on, which the condition on RST_N covers.
   * - W6
     - serious
     - The whole of ``make test`` cost 478 to 540 CPU-minutes, so a 2-core machine would need four hours against CI's two. The fix is to be in the circuit, the decks and the simulator settings, never in fewer or shorter runs, for the whole sign-off within 200 CPU-minutes.
     - CPU table in the README, from a clean-clone ``.ci/run``; ``make cpu-probe``
     - Not met. Two clean-clone ``.ci/run`` runs of these sources took 486.8 and 445.4 CPU-minutes in 68.1 and 61.5 minutes on 8 cores, 12.7 to 13.5 of them in the block runs that the dc bench now makes for W1. Earlier clean-clone runs of the same dc and wake simulations took 414.8 to 440 CPU-minutes, 362.6 to 378.7 of them in the 21 dc runs (17.3 to 19.0 each); every run completed and both configurations gave SIGNOFF PASS. ``make cpu-probe`` side by side: 21.9 and 17.4 CPU-seconds per microsecond in wake and conversion before, 12.9 and 13.3 with the guide of attempts 9 to 11, the tolerance of 2e-3 and 145 fingers, and 14.3 and 15.2 with the finer corners that keep every run complete (README, CPU). Twelve attempts are recorded (design notes, CPU of the whole-modulator runs); signoff/pending holds dc_cpu_budget with a new target of 330 CPU-minutes.
   * - X1
     - serious
     - The README's results, the datasheet, the CPU table and the pending list gave figures of the run before the first integrator was redrawn, while saying they came from the sign-off run of the sources. Every figure is now taken from one sign-off run of these sources, which each table names.
     - reading against the report of that run
     - The README, the datasheet, the CPU table and signoff/pending give the figures of the clean-clone ``.ci/run`` of these sources, in which both configurations gave SIGNOFF PASS, and each table names its run. The figures of separate runs (the model bench's and the first integrator's CPU, the probes, ``make timestep-case``, the extraction's wiring) name their command.
   * - X2
     - serious
     - The comment beside the tolerance of 2e-3 said that it kept the bits and figures, on the evidence of 33 bits of cut runs, while it landed with a new guide and a redrawn integrator. The tolerance is now judged alone, and the comment says what it moves.
     - whole dc runs at x = 0.25, tt and ss, at 5e-4, 1e-3 and 2e-3, the circuit and guide of that landing (design notes, tolerance of the whole-modulator runs)
     - 160, 160 and 159 ones at tt and 160 at every tolerance at ss. Each tolerance puts the bits in another order after 18 to 84 cycles, the run at 2e-3 no sooner or further from the run at 5e-4 than the run at 1e-3, with the running count within one and the power within 0.01 %. The decks keep 2e-3, which takes 11 % less CPU than 1e-3.
   * - X3
     - serious
     - The guide's windows were set from event times read off single runs, with no margin stated and no check when the circuit moves them. The dc bench now measures the decision, the end of p1 and the start of p2 after each CLK fall and the time-out under hold, and the rows step_guide_margin, step_guide_margin_tt and step_guide_margin_mismatch hold each inside its window's end by 1 ns in every dc run. The hold window opens at 12 ns, and the half-nanosecond corners reach 17.5 ns after the CLK fall and 9 ns after the CLK rise.
     - every dc run of the sign-off run; ``make timestep-case``; the guide's tests
     - Every dc run of the sign-off run of f898348 completed. The least margin is 1.98 ns at ss (x = 0), 3.37 ns at tt and 3.40 ns at ff, 3.41 ns over the other inputs at tt and 3.10 ns over the mismatch samples, and the latest decision is 3.90 ns after the CLK fall (tt). Under hold p1 ends by the time-out from 15.40, 24.51 and 40.27 ns at ff, tt and ss (x = 0). ``make timestep-case`` reaches 3 us in 57 CPU-seconds.
   * - W minor
     - minor
     - The ``bit`` port of ``dac_branch`` was unused, since both first devices take ``bitb``. The port is removed from the subcircuit, both integrators and the stability and phases benches, and the pin table says which level of ``bitb`` selects which reference. The stability bench now prints each loop's ``fu_mhz`` in megahertz. The other minor points stand as follows: the phase bounds are corrected under W4; the summing nodes below VSS at each reset start and the opamp currents belong to the new opamp half (W2); the DAC1 current drawn from the references in p2 is not addressed.
     - ``signoff run signoff/integrator1.toml`` (LVS of the drawn first integrator against the new netlist); stability, phases and settle at tt
     - LVS matched and the configuration gave SIGNOFF PASS in the sign-off run; stability 68.03 deg and int1_settling 59.23 ns at tt, as before, with unity frequencies printed as 14.6 to 58.5 MHz.
   * - Y1
     - serious
     - The table gave figures of the runs on ideal bias currents as the sign-off's (R2, R3, R4 and V5). Every figure now names its run, the rows that share a figure with the README's results table give the sign-off run's, and a row whose fix holds only in part says so.
     - ``tests/test_review_figures.py``: every figure that this table gives for a row of the README's results table, as tt / ss / ff, agrees with it
     - The test passes. It found sndr_model given as 69.9 / 70.9 / 68.7 dB in X3 against 69.5 / 70.8 / 68.8 dB in the sign-off run of fe9810f, since corrected. The shared figures now come from the sign-off run of f898348.
   * - Y2
     - moderate
     - The time-out is a ramp on the bias current, so at ss it ends p1 40.4 ns after the CLK fall and leaves a p2 of 53.4 ns. The phases bench prints the decided and the time-out p2 apart (``p2_decided_min_ns``, ``p2_timeout_ns``), the dc runs print the latest decision after the CLK fall, and the datasheet states that the bound of 62 ns holds for decided cycles only and that a time-out cycle leaves the first integrator unsettled.
     - phases bench at tt, ss and ff; every dc run
     - Decided p2 at least 88.5, 83.1 and 90.9 ns, time-out p2 71.2, 53.5 and 81.1 ns at tt, ss and ff (R2). In conversion the latest decision came 3.86 ns after the CLK fall at ss and 3.90 ns at tt in the sign-off run of f898348 (W4).
   * - Y3
     - moderate
     - model_agreement compares densities over 256 cycles, which an ideal loop also meets. Every dc run now prints the largest cycle-by-cycle difference between the transistors' sampled integrator states and those of the block-run model driven with the transistors' own bits, in units of full scale, for v1 and v2 apart, with the same figure and the ones count of the ideal loop beside them. The specification's row is unchanged.
     - every dc run; tests on recorded dc runs that halve the gains, drop the Cf term or drop the divider
     - On recorded dc runs at ss and ff (``tests/cases/dc_states_ss``, ``dc_states_ff``) the block-run model stays inside the bound of 0.003 and 0.025 of full scale on v1 and v2, and dropping the Cf term or the divider moves the figure past it (``tests/test_agreement.py``). Halving the gains does not: it moves v2 by 0.001 to 0.003, less than the model's own spread between corners, so those two cases stay in the tests as listed misses. The ideal loop gives 3 to 16 times the model's figure with the same ones count.
   * - Y4
     - moderate
     - Junction areas did not follow the kit's formula in 19 devices outside the first integrator and in the bench decks that copy the integrators' lines. Every hand-written netlist now takes as, ad, ps and pd from the formula, and the junction test covers all of them.
     - ``tests/test_fingers.py`` over every circuit and bench deck; comparator, phases and stability at ss
     - The test passes. At ss on the bias block comparator_resolve moved from 5.6913 to 5.6915 ns, the time-out p2 from 53.448 to 53.463 ns and the stability margin stays 71.07 deg.
   * - Y5
     - moderate
     - The sleep bench simulated the 22 cells of the synthesised sequencer, where the routed block holds 69 with its clock tree and hold buffers. It now includes ``circuits/sequencer_routed.spice``, converted from the flow's final netlist by the same generator (``make routed``), and runs at the configuration's tolerance, since the routed view stopped at 2e-3.
     - sleep bench at tt, ss and ff; ``tests/test_verilog_to_spice.py``
     - sleep_current 4.34 uA at ff with the clock running in the sign-off run of f898348 (3.44 uA with the synthesised view on the same deck in an earlier run), against 10 uA.
   * - Y6
     - minor
     - Read against the settle bench, the datasheet omitted where the figure takes each side's final value; both sides drift together at ff, so a later one reads longer.
     - settle bench, read
     - Datasheet now says: 1 ns before p2 ends.
