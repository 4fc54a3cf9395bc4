Design notes
============

Each entry is a failure met while the first transistor circuit was built, with its cause and
the fix that was made. Figures are from schematic runs at the corner named.

Opamp gain
----------
The first opamp half, with a 0.3 um input pair, a 1 um mirror and a 0.5 um output source,
had 49 dB of open-loop gain at tt with its output at 0.55 V. The input pair sat 0.2 V across
its drain and source, at the edge of saturation, because the mirror's gate was 0.47 V high.
The mirror was made 24u/2u so that its gate sits near 0.35 V, the pair was lengthened to
0.5 um and the output source to 1 um. The gain rose to 53 dB at the three corners, which
is well above the 128 that an oversampling ratio of 128 asks of a second-order loop.

Common-mode feedback
--------------------
A first common-mode network put four capacitors on each summing node, refreshed to two
references in proportions chosen for each integrator. It worked, but it added 16 switches to
each reset network and cost simulation time. Each summing node now takes one capacitor
from its own output, refreshed to VREFP, and one from the other output, refreshed to VREFN.
The differential charges cancel, and the common mode settles near 2 Vsum + Vf minus the
mid-reference, about 0.47 V. The charge that Cs2 takes in the second integrator when the
first one steps to its reset level is returned by 0.4 pF dc-shift capacitors stepped from
VREFP to VREFN.

First integrator settling
-------------------------
The settle bench first gave 94 ns at tt. The output reached 3 mV of its final value within
30 ns and then crept for 80 ns. Two slow paths caused the tail. The input pair's reference
node (2 pF on 10 kohm) was kicked by the pair's tail at each phase edge, and the bias line
of both halves was pulled about 20 mV by the output stage's gate-drain capacitance when
both outputs stepped from the reset level, and recovered through a 10 uA diode. The
reference now has 4 pF on 5 kohm, and each integrator drives its opamps' bias line from a
40 uA diode, 4 times the bias block's current. The settling time fell to 75 ns at tt,
with 84 ns at ss still above the 80 ns limit (see signoff/pending).

Settle bench start state
------------------------
A first settle bench started the integrator from initial conditions with uic. With every
node at 0 V the bias line and the floating capacitors were far from their working levels,
the output fell to VSS and the reset loop did not take hold within one reset phase. The
bench now runs four cycles under hold, walks the state to its target with the input for two
cycles and replays it for eight, and measures the last integrating phase.

Stability bench at ff
---------------------
The stability bench sets each loop's operating point through a level shift and a large
resistor that is open at loop frequencies. With 1 Gohm, junction leakage at ff and 85 C
held the summing nodes 0.3 V high and the opamps saturated. The resistor is 10 Mohm.

Sequencer simulation time
-------------------------
The sequencer's 472 transistors took 290 CPU-seconds for 20 us at tt with a 1 ns step when
simulated alone. The dc deck was first run with the sequencer's RTL in co-simulation, with
kit buffers on its pins, as the architecture allows for runs over 4 CPU-minutes. The
co-simulation was slower, not faster: any XSPICE device makes ngspice reduce trtol to 1, and
the whole modulator then took 2.2 times as many timepoints. Over the first 3 us the
co-simulated modulator took 65 CPU-seconds and the one with the transistor sequencer 46. The
dc decks therefore keep the transistor netlist, as the wake and sleep decks do.

Timestep too small in the whole modulator
-----------------------------------------
This failure is not fixed. Every whole-modulator transient (the dc, wake and dc_after_sleep
decks) stops with 'timestep too small' at some point between 0.9 and 19 us, at every corner,
most often with VREFP named as the node in trouble and sometimes INP, VREFN or an internal
node of a kit buffer. The first integrator, the second integrator, the comparator and the
flip-flops together, with ideal phases, bias currents and references in a scratch deck,
convert for 12 us at tt without a failure, at 3.9 CPU-seconds per microsecond. An earlier
version of the integrators (before the bias-line and reference changes above), with a
behavioural comparator and flip-flops, converted 256 cycles at 0.25 of full scale at tt
(error 0.39 % of full scale) and ss (0.0 %), and at -0.25 at ss (0.39 %) and ff (1.17 %). These
scratch runs are not part of the project's benches.

These were tried on the whole modulator, each without a cure: trapezoidal and Gear
integration (orders 1 and 2), reltol from 1e-3 down to 1e-4, tighter abstol, vntol and chgtol,
itl4 = 50, rshunt = 1e10, cshunt of 1 fF and 10 fF, xmu of 0.1 and 0.3, a maximum step of
2 ns (1 ns fails at once on a kit buffer), 2 fF of wire load on every internal
node of the logic blocks, an unequal wire load on the comparator's latch, and replacing the
bias block, the phase generator, the reference network, the sequencer or all kit cells with
ideal sources, one or several at a time. Gear integration at reltol = 1e-4 runs at 59
CPU-seconds per microsecond and still stopped at 4.2 us. The KLU solver with trapezoidal
integration at reltol = 1e-3 took the tt deck at 0.25 of full scale through 20 us, where it
had stopped at 6.4 us, but still stopped the ss deck at 3.5 us. It is kept in the simulator
options. The cause is still open. Adding blocks one by one to the scratch deck that converges
narrowed it: the real phase generator with ideal references ran 12 us cleanly, and so did the
50 ohm reference feed with its 40 pF cap_cmim decoupling with ideal phases, but the two
together stopped at 5.3 us with VREFP named. The next step is the VREFP path: the
phase generator's 0.2 ns edges on the large DAC and refresh switches that return current
into the decoupling capacitor, whose kit model carries 55 mohm of series resistance.

The 2 fF wire loads stay on the internal nodes of the comparator, phase generator, flip-flop
and latch, because they are estimated wire loads that the blocks have in any case, and they
removed the step-to-step ringing of those nodes in the trapezoidal integration. The 10 Gohm
rshunt stays in the simulator options. It gives the floating plates of the switched
capacitors a DC path and draws 0.1 nA per node at 1 V, which moves no figure measured here.

Comparator latch reset
----------------------
The first comparator cut its 4:1 mirrors in their sources while the latch was in reset. The
source node of each mirror device then sank towards the latch node, which the reset switch
held at VSS, and the channel of the 16/2 um device emptied. When the latch signal rose, the
source switch closed and the channel formed again, drawing its holes through the drain from
the latch nodes. The comparator bench found both latch nodes 0.26 to 0.39 V below VSS at the
start of a decision, and the whole-modulator runs 130 to 280 mV below it. The state that
regeneration started from depended on that charge as well as on the input.

The mirrors now run from VDD and are cut in their drains, so their channels stay formed in
reset. A drain cut alone was tried first and moved the problem the other way. The drain
node sits at VDD in reset with the mirror device in its linear region, and at release its
charge lifted both latch nodes to about 0.49 V at once, close to the cross-coupled pair's
balance point, with no time to integrate the input. The latch reset is therefore released
0.5 to 0.7 ns after the mirrors are connected. The drain charge flows to VSS through the
reset switches, and both latch nodes start from the same held level, 10 to 50 mV above VSS
depending on the mirror current, with their currents already flowing.

Releasing nodes that already slew at about 1 V/ns turned the threshold mismatch of the two
small reset switches into offset, 0.55 mV at the input for each mV of mismatch. A switch
between the two latch nodes, on the same reset signal, removes it when it lets go after the
resets. It is 2/0.5 um, whose lower threshold makes it the last to open, and the
sensitivity fell to 0.12 mV per mV. A 4/0.5 um switch took it to 0.04 mV per mV but pumped
its own channel charge into the latch nodes, which then fell 30 to 42 mV below VSS.

While the latch holds its decision, the losing side's mirror current used to flow into
the cross-coupled pair until the next reset. A pmos switch in each mirror path, driven by
the output on its own side, now cuts it once the outputs have switched. The first stage of
the output inverters keeps its high threshold, so the common-mode rise before regeneration
does not open these switches.

An intermediate version gated a source switch in the mirror with pd. In power-down the
node between it and the drain cut floated between two off switches and was pushed to
1.33 V by the input nodes settling, so that switch was removed. The bench's power-down
current was measured 40 to 190 ns after power-down, while the input nodes still settle
through Rc and move charge through the mirror gates. It is now taken from a copy of the
case held in power-down from the start, over one whole latch period.

Comparator bench (``signoff sim signoff/modulator.toml comparator --corner C``) and
offset bench (``signoff sim signoff/modulator.toml comparator_offset --corner tt
--samples 30``), schematic, with the first and the present comparator on the present
benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - First, tt
     - First, ss
     - First, ff
     - Present, tt
     - Present, ss
     - Present, ff
   * - resolve_ns
     - 8.78
     - 10.10
     - 8.40
     - 3.65
     - 4.11
     - 3.61
   * - latch_min_v (mV)
     - -385
     - -262
     - -380
     - -0.09
     - -0.17
     - 0.006
   * - idd_latch_ua
     - 78.3
     - 66.3
     - 93.1
     - 51.9
     - 43.7
     - 62.2
   * - idd_ua
     - 43.2
     - 37.7
     - 49.8
     - 38.1
     - 33.3
     - 43.7
   * - pd_current_na
     - 4.2
     - 2.6
     - 81.0
     - 5.3
     - 3.0
     - 76.7
   * - input_diode_min_ua
     - 1.13
     - 0.55
     - 1.53
     - 4.10
     - 2.74
     - 5.60
   * - offset_mv, 3 sigma of 30 samples
     - -29.8 to 37.2
     -
     -
     - -36.8 to 41.9
     -
     -

The offset is set by the 8 uA sinks, the input diodes, the mirrors and the cross-coupled
pair, each 2 to 5.7 mV at the input per mV of threshold mismatch, in both versions. Over 100
samples at tt the standard deviation is 10.9 mV for the first comparator and 12.2 mV for the
present one. Threshold mismatch, taken device by device with a 10 mV gate step, accounts
for about 10 mV of the present figure, and the rest has not been traced to a device. A
likely part is the mirror's drain charge, which pulls both input nodes about 90 mV down at
release at tt, so the currents through Rc and their mismatch are larger while the latch
decides. The phases bench at tt (``signoff sim
signoff/modulator.toml phases --corner tt``) ends p1 3.63 ns after done, against 3.64 ns with
the first comparator, and p1 now ends 6.3 to 7.1 ns after CLK fall in the cycles that decide.
