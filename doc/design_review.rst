Design review
=============

The plan was reviewed against the specification before design work started, by reviewers
who worked concrete cases through it. The table keeps each fault they found, its fix, and
the bench or test that answers it here, with its result. Figures are schematic runs through
``signoff sim`` or ``signoff run`` at the corner named. Case S1 comes from a second reading of
the plan and the specification.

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
     - Not measured: the whole-modulator dc runs stop with a simulator failure (signoff/pending). In an earlier scratch run at ff the first reset level moved between 0.88 and 0.95 V with the input and the bit.
   * - R2
     - serious
     - A bias-referenced hold time spreads 2:1 over corners and shortens p2. p1 ends at the comparator's done plus 3 ns, with a 30 ns time-out.
     - phases bench at tt, ss and ff
     - Latest end of p1 after CLK fall 24.0, 26.1 and 22.6 ns in the time-out cycles, shortest p2 71.8, 69.3 and 73.2 ns (tt, ss, ff).
   * - R3
     - serious
     - Ci switches on the mid-rail output would not conduct at ss, 1.08 V, -40 C. Every Ci switch sits on the summing node.
     - settle bench at tt, ss and ff, outputs stepped from the reset level to about 0.21, 0.47 and 0.73 V
     - Extracted first integrator: 60.9, 57.1 and 59.7 ns at tt, ss and ff against 80 ns (``signoff run signoff/integrator1.toml``). The Ci switches conduct at every corner.
   * - R4
     - moderate
     - The current through Rc reverses with the A2 output and can starve a comparator input node. Bias currents keep the net current into each node positive.
     - comparator bench through Rc from both ends of the A2 range, either sign, tt, ss and ff
     - Resolves 1 mV of either sign at both ends of the range in 8.8, 10.1 and 8.4 ns, no wrong decision. The lowest input-node current is 0.54 uA at ss, so it stays positive.
   * - R5
     - moderate
     - FF1 changing DAC2 on the edge that ends A2's integration is a race. DAC2 is driven from a latch open only in p2.
     - phases bench, DAC2 plate during p1
     - Largest plate move during p1 0.10, 2.31 and 0.04 mV (tt, ss, ff). The plate steps about 65 mV at the end of p1 through the switches' own feedthrough, which is outside the window and listed in the design notes.
   * - L1
     - serious
     - With the sequencer's clock gated in SLEEP, the state register never sees the edge that leaves SLEEP. The clock gate is enabled by a state other than SLEEP or by the synchronised EN.
     - logic bench, EN raised at eight offsets, on the RTL and the synthesised netlist; wake deck
     - READY on the 66th CLK rise after EN at every offset, no failure on RTL or netlist. The wake deck reached RUN at ff; at tt and ss it stopped with a simulator failure.
   * - L2
     - serious
     - A single floating capacitor is never refreshed under hold. Two per side, one refreshed while the other is in the loop, also under hold.
     - wake deck, floating capacitors from 0 V and from 1 V, EN at two clock phases, tt, ss and ff
     - At ff both starting states gave 12.2 and 12.3 us against 10 us. At tt and ss the runs stopped with a simulator failure (signoff/pending).
   * - L3
     - serious
     - Without a cleared Ci the first counts depend on the state before sleep. Under hold Ci stays across the reset loop at the floating-source charge.
     - make l3: dc run from power-up against one after a sleep entered with a large state
     - Not run yet: make l3 needs whole-modulator runs that complete (signoff/pending).
   * - L4
     - moderate
     - EN falling in WAKE was ignored and a stopped clock left the macro in RUN. EN low clears the sequencer asynchronously with a synchronised release, and the phase generator goes idle at once when clk_en falls.
     - logic bench with EN dropped in every WAKE cycle and with CLK stopped first; sleep deck at ff with CLK running and held low
     - No failure on RTL or netlist. Sleep deck at ff: 3.25 uA with CLK running and 2.63 uA with it held low, against 10 uA, entered from WAKE.
   * - L5
     - moderate
     - A reset level of Vvg + 0.8 V leaves too little headroom at 1.08 V. Summing nodes held near 0.1 V, reset level about 0.92 V.
     - stability bench in the reset loops at ss; dc bench printing the reset levels
     - Reset-loop phase margin at ss 85.8 deg (single run). The summing nodes sit at 0.10 to 0.12 V in the opamp runs; the dc runs that would print the reset levels stop early.
   * - B1
     - serious
     - A1 settling was budgeted as linear only, with a 0.7 V step. The A1 pair takes about 600 uA.
     - settle bench at ss
     - 57.1 ns at ss on the extraction against 80 ns, with a 110 ns integrating phase in the bench (see V5).
   * - B2
     - moderate
     - The CPU budget did not count the runs. Each dc run within 4 CPU-minutes, the whole sign-off within 120.
     - CPU table in the README
     - Not met: about 16 CPU-minutes for a dc run at tt, 122 CPU-minutes for the whole sign-off run (README, CPU).
   * - B3
     - moderate
     - The ideal loop misses by one count at +-0.25 and +-0.375 FS, and the error budget must hold 2 % with that. Per-input budget of 1.39 %.
     - dc bench at the four dc_transfer_tt inputs
     - Not measured: the dc runs stop with a simulator failure (signoff/pending).
   * - B4
     - moderate
     - One count of divergence is 0.39 %, so an ideal model cannot hold 1 %. The model takes its parameters from block runs.
     - model_agreement
     - Not run yet: the model is not built (signoff/pending).
   * - S1
     - moderate
     - Row 7 (wake_time) must hold on the extracted first integrator, but the plan runs it only in the configuration of kind models, where the first integrator stays schematic. The configuration of kind analog for the drawn first integrator must run wake_time and its whole-macro bench at every corner.
     - integrator1 configuration of kind analog, once the first integrator is drawn
     - Not built yet: listed in signoff/pending.
   * - V5
     - moderate
     - The first integrator settled in 85.6 ns at ss. The opamp's 0.1 V reference followed the bias line, which dips by several mV when both outputs step, through a 20 ns filter, and the integrating loop crossed unity near 25 MHz. The reference source now takes its gate through a filter of about 200 ns, the reference capacitor is 1 pF (5 ns), and the Miller capacitor is 1 pF with a 2 kohm nulling resistor.
     - settle bench at tt, ss and ff; stability bench at tt, ss and ff
     - Schematic with estimated wire loads 51.0, 55.8 and 56.4 ns, extraction 60.9, 57.1 and 59.7 ns (tt, ss, ff). Least phase margin 67.4, 74.7 and 60.7 deg.
