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

Timestep too small in the logic blocks
--------------------------------------
With the comparator, phase generator and flip-flops in place, the whole modulator stopped with
'timestep too small' at 1 to 10 us, at any reltol above 1e-4 and with either integration
method, the node named being VREFP or INP. The regenerative nodes of those blocks had only
device capacitance and rang from step to step in the trapezoidal integration. Each internal
node of the four logic blocks now carries 2 fF of estimated wire load, which the blocks
would have in any case, and the run goes through with trapezoidal integration at
reltol = 1e-3. A 10 Gohm rshunt in the simulator options, tried first, did not cure it
alone. It stays, because it gives the floating plates of the switched capacitors a DC path
and draws 0.1 nA per node at 1 V, which moves no figure measured here. Gear integration at reltol = 1e-4 also went through, at 47 CPU-seconds per
microsecond, which no dc run can afford.
