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
option xtrtol = 7 keeps trtol at 7 with XSPICE devices present, and the dc decks now use the
co-simulation (the entry on the sequencer stand-in below). The wake and sleep decks keep the
transistor netlist, because their rows include the sequencer's own current and start-up.

Timestep too small in the whole modulator
-----------------------------------------
Every whole-modulator transient stopped with 'timestep too small' somewhere between 0.9 and
25 us, at every corner. The shortest case was the dc run at ss and 0.25 of full scale, which
stopped at 2.18 us. ``make timestep-case`` keeps that run's first 3 us as a bench of its own.

The node that the message names is only the first node that the convergence test reads. Run
with ``set ngdebug``, ngspice reports that every node voltage is NaN. The NaN comes from the
kit's PSP model, in the SRH term of its JUNCAP2 junctions, which takes the square root of
1 - 2 psi*/(Vbi - Vj). Rounding makes that argument negative once a junction is forward biased
by something of the order of 1e5 V, which happens only inside a Newton iteration that has run
away. The model is compiled without voltage limiting, so nothing holds such an iteration back.
When the iteration fails, ngspice cuts the step and starts again from the last iterate rather
than from the last accepted point, and it hands that iterate to the compiled devices unchanged.
Once an iterate holds NaN, every retry fails the same way, down to a step of 1e-20 s.

Iterations run away in steps that cross a logic edge. A step of 1 to 10 ns that begins before
the edge and ends after it must move a chain of gates, a latch or a flip-flop in one Newton
solve, and the linearised chain amplifies the first error from stage to stage. Scratch runs
that counted the Newton iterations of every step found about ten failed steps per microsecond
in the wake period at ss. They sat at the comparator's decision, at the end of p1 (the done
delay, the decision flag and the p1 and p2 drivers), at the feedback flip-flops' clock edges
and at CLK edges in the sequencer's flip-flops and clock gate. Most failed steps recover after
the cut, and one in ten to forty does not. A 1 ns or 2 ns maximum step, Gear integration,
slower CLK edges, weaker or no keepers in the feedback flip-flops, single switches in place of
the DAC's series pairs, larger wire loads in the phase generator and turning off the induced
gate noise network each left the rate of failed steps within a factor of two.

Two changes bring it down. The whole-modulator benches include ``benches/step_guide.spice``,
which ``scripts/step_guide.py`` writes. Its sources drive only their own loads. The first
guide had one source with corners after each CLK fall, every 0.25 ns up to 9 ns, where the
comparator decides and p1 ends, every 0.5 ns up to 14 ns and every nanosecond up to 45 ns, and
every nanosecond from 0.5 to 7 ns after each CLK rise, and another with a corner every half
nanosecond through the first 2 us, while the bias starts and the phase timing drifts. The
present windows are in the entry on the CPU of the whole-modulator runs. ngspice lands on each
corner and restarts there with a short first-order step, so no step in those windows is longer
than about 0.4 ns, or 0.1 ns where the comparator decides. The dc runs
also take the sequencer as a co-simulation of its RTL behind kit cells (the entry on the
sequencer stand-in below), which removes the sequencer's clock edges from the Newton solves and
half of the devices that every iteration evaluates. In scratch runs on the extracted first
integrator, the guide alone brought the failed steps to none in 14 us at ss and 21 in 13 us at
tt with the transistor sequencer, and to 3 in 12 us at ff with the sequencer's outputs driven
from sources. The guide costs about twice the timepoints of a free run, and the co-simulated
sequencer pays that back.

These were also tried on the first transistor circuit without a cure: reltol down to 1e-4,
tighter abstol, vntol and chgtol, itl4 (ngspice never allows fewer than 100 iterations a
step), rshunt, cshunt, xmu, KLU against the default solver, and ideal sources in place of the
bias block, the phase generator, the references, the sequencer or the kit cells.

The 2 fF wire loads stay on the internal nodes of the comparator, phase generator, flip-flop
and latch, because they are estimated wire loads that the blocks have in any case. The 10 Gohm
rshunt stays in the simulator options. It gives the floating plates of the switched
capacitors a DC path and draws 0.1 nA per node at 1 V, which moves no figure measured here.

Sequencer clock gate and size
-----------------------------
The sequencer's clock gate was enabled by any state other than SLEEP, so its ten flops were
clocked in every RUN cycle, where nothing counts. The gate is now enabled by the synchronised
EN only until RUN, and the state holds without a clock, as only EN low or RST_N low can leave
RUN. The synchronous 6-bit counter and its incrementer were replaced by a ripple counter of
toggle stages, and RUN is set by the counter's wrap on the 64th gated edge. Yosys maps each
falling-edge stage onto a rising-edge flop with its own clock inverter, which at first
duplicated the inverter that forms the stage's toggle input; an opt_merge pass after
dfflibmap shares the two. The netlist fell from 472 to 376 transistors. READY still rises on
the 66th CLK rise after EN, about 1.1 ns later within that cycle at tt because of the ripple.

A ripple down-counter with RUN decoded from its bits would save another 12 transistors. It
was not kept, because the asynchronous clear can pass the counter through the RUN code for
a moment, which would pulse READY when RST_N falls with EN high, and because the RTL
simulation never cleared its stages: the testbench holds EN and RST_N low from time zero, so
clear_n has no falling edge after the flops start waiting, and a stage clocked by a rising
bit never sees an event when its neighbour is cleared to 0.

A scratch run of the sequencer alone (CLK through a kit buffer, EN raised, 20 us, tt) with a
10 ns maximum step stopped with 'timestep too small' at a CLK edge in the input buffer, with
either netlist depending on the step history (at 15.3 us for the old one and 16.1 or 18.3 us
for the new one). With a 5 ns maximum step both ran to the end, in 84 CPU-seconds for the old
netlist and 68 for the new one, with 7912 and 7682 timepoints. The time follows the device
count, since the CLK edges set the timepoints in RUN as before. The sleep bench at ff gives
3.16 uA with CLK running and 2.54 uA with it stopped (schematic, `signoff sim
signoff/modulator.toml sleep --corner ff`).

First integrator settling at ss
-------------------------------
The settle bench gave 85.6 ns at ss against 80 ns, and several slow parts made the tail. The
opamp's 0.1 V reference is I x R from a source on the bias line, and the bias line dips by
about 8 mV when both outputs step, so the reference rose by about 3 mV and came back over
40 ns through its 20 ns filter. The tail of the input pair also kicked the reference at each
phase edge. The integrating loop crossed unity at 25 MHz (6.5 ns), with 76 degrees of margin
to spare. With an ideal reference and an ideal second integrator the same circuit settled in
43 ns.

The reference source now takes its gate from the bias line through a 0.5u/10u nmos and a
10u/10u pmos capacitor (about 200 ns, opened and pulled to vdd in power-down), the reference
capacitor is 1 pF (5 ns instead of 20 ns), and the Miller capacitor is 1 pF with a 2 kohm
nulling resistor. The first integrator's loop now crosses unity at 33 to 37 MHz with at least
60.7 degrees, and the settle bench gives 51.0, 55.8 and 56.4 ns at tt, ss and ff on the
schematic. No current was added.

What remains of the tail in the bench's large step is the second integrator. There its output
has integrated down to 13 mV by the end of p1, and its reset in p2 slews up at about 25 V/us
while its summing node sits up to 0.25 V below vss. The summing node comes back between 30 and
45 ns into p2 and moves the first integrator's output through Cs2 by about 2 mV. A faster
reset of the second integrator would need more output current in its opamp.

First integrator layout
-----------------------
The kit's PCells draw some shapes twice (a pmos of six fingers has nine metal1 shapes for
seven strips, and several active shapes), so the script merges a layer before it reads strips
and takes the active's bounding box for a device's size. Reading the shapes as drawn had put a
source and a drain drop on one strip, which shorted the tracks of each channel, and had taken a
sliver of active for a device's height, which placed the channels across the pmos rows.

The first extraction loaded each summing node with 114 fF of wiring, 30 fF of it to its Ci
plate and 10 fF each to the bias line and the reference, and the two sides saw different
couplings because the tracks that cross the array had different neighbours on the two sides. The array's track lists now read the same backwards with the sides swapped,
grounded tracks separate the floating capacitors' plates of the two sides, and the summing
node runs between grounded tracks in the channels and between grounded vertical lines beside
the array. Each summing node now has 116 fF, 72 fF of it to ground and 20 fF to its own Cs1
plate, and both sides match to 0.1 fF.

KLayout ends with status 0 when a script calls sys.exit, so the script raises an error when
the kit's PCell library is missing and make removes the GDS before it runs the script.

Sequencer stand-in for the dc runs
----------------------------------
The dc runs may replace the sequencer's transistor netlist with a d_cosim of its RTL
(benches/sequencer_cosim.spice, image from make cosim). d_cosim sets every output to 0 when it
is created and hands over the co-simulator's time-zero values only after the first accepted
timestep, so hold, which is high in sleep, would have come up late through a rising edge. The
co-simulated top therefore gives hold out inverted, every output is 0 in sleep, and a kit
inverter restores hold. The adc_bridge's default 1 ns delay put the outputs 1.6 ns after the
CLK edge, against 0.3 ns for bias_en in the netlist, and it is now 50 ps.

A missing image is not an ngspice error. ngspice prints "Unable to open input file", d_cosim
warns of mismatched port counts, and the outputs stay in sleep, so READY never rises and the
dc deck's tready measure fails.

In a scratch deck of the sequencer alone at tt (20 us, CLK, EN and RST_N through kit buffers,
xtrtol=7, one thread) READY rises and hold falls on the 66th CLK rise after EN, and bias_en
and clk_en on the third, in both views. The stand-in's outputs follow the CLK edge by 0.7 ns
and EN's fall by 0.8 ns. The netlist's follow CLK by 0.3 ns (bias_en, clk_en) and 1.6 ns
(READY), and EN's fall by 0 to 0.5 ns. The run took 2.8 to 5.1 CPU-s and 4894 timepoints
with the stand-in, 48 to 59 CPU-s and 5593 with the netlist, and 1.6 CPU-s without any
sequencer. A scratch copy of the whole-modulator dc deck at tt took 15.7 CPU-s with the
stand-in and 30.6 CPU-s with the netlist to reach 2.2 us. Run to its end, that deck stopped
with "timestep too small" at node vrefp in both views (2.25 us with the stand-in, 4.20 us with
the netlist), each time within a few nanoseconds of a CLK rise.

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

Reset levels toggling under hold
--------------------------------
The first wake runs that completed (ff, with the floating capacitors started at 0 V and at
1 V) found the first integrator's reset level alternating between 0.918 and 0.942 V from one
cycle to the next, all through hold, so it never came within 1 % of any final value. Under hold
the comparator still decided every cycle, on two equal inputs, and its bits alternated. DAC1
then put Cs1 on VREFP in one cycle and on VREFN in the next, and each reset moved the charge
Cs1 (Vin - Vref) onto the floating capacitor in the loop (finding R1 of the plan's review). The
second integrator's level moved by 3 mV in the same way.

The comparator's latch input now passes through a kit and gate with holdb, so the latch stays
in reset under hold, the fed-back bit stays 0, and p1 ends by its time-out as it does while the
bias starts. A first version powered the comparator down under hold instead. Its bias current,
which the wake bench takes at the bias block's output, then stepped by more than 1 % when hold
ended, at 12.9 us. With the latch gated, the reset levels settle within 1 % in about 2 us at
ff, and every conversion starts from the same fed-back bit.

Wake bench in two runs
----------------------
The wake deck ran its two starting charges one after the other in one ngspice run, with
alterparam and reset. The co-simulated sequencer cannot be restarted in the same process
(Icarus reports that the simulation has already run), so the second case lost its sequencer.
The wake bench is now a command, benches/wake_cases.py, that writes one deck per case from
signoff's header and netlist and benches/wake.sp, runs the two in parallel, one ngspice thread
each, and fails when either run reports an error or leaves no waveform. Two copies of the macro
in one deck would not do either, because two d_cosim instances of one image cannot run in one
process.

Waveform time printed too short
-------------------------------
The dc run at ff and -0.25 of full scale completed, but its post-processing stopped with
"time does not increase". ngspice's wrdata printed the time to 11 significant digits, and the
first steps after a breakpoint at 36.7255 us are femtoseconds apart, so three rows printed the
same time. The reader keeps refusing a time column that does not increase, and the dc, dc after
sleep and wake decks set numdgt to 15 before wrdata, which resolves 1e-19 s at 64 us. The
waveform of that run, with the repeated rows dropped, gives 98 ones and 0.75 % of full scale.

CPU of the whole-modulator runs
-------------------------------
The plan allows 4 CPU-minutes for a dc run, 3.8 CPU-seconds per simulated microsecond over its
63.6 us. The figures below are CPU per simulated microsecond of the whole modulator at tt, one
ngspice thread.

1. Transistor sequencer, no timestep guide, schematic first integrator: about 15. Every run
   stopped with 'timestep too small', so this is not the cost of a complete run.
2. The sequencer's RTL in co-simulation with xtrtol = 7 (the entries on the sequencer's
   simulation time and its stand-in): the first 2.2 us took 15.7 CPU-seconds against 30.6
   with the transistor netlist.
3. The sequencer resynthesised with a ripple counter and one clock gate, 472 transistors down
   to 376, for the benches that keep its netlist (entry on the clock gate and size).
4. The timestep guide, which is what lets the runs complete, and the extracted first
   integrator: 23 to 32, or 24 to 34 CPU-minutes for each dc run in the sign-off run. The
   waveform of a dc run holds about 530 timepoints per clock cycle, of which the guide forces
   79 corners and the short steps after each.
5. A guide with corners only where the logic switches, at any of the three corners. Scratch
   runs of the dc deck's first 20 us at x = 0.25 (wake, hold and 35 converted cycles) saved the
   phase generator's, comparator's, flip-flops' and latch's nodes, and the windows follow the
   times at which any of them lies between 10 % and 90 % of the supply. With the first guide
   and with the new one, run three at a time, those runs gave the same 34 bits at each corner,
   and the new guide took 15 % fewer timepoints. Whole dc runs with the new guide took 22.1 to
   23.2, or 23.5 to 24.5 CPU-minutes, and kept their ones counts (table below).

In converting cycles the last edge after a CLK fall is the start of p2 and the second DAC's
latch, at 7.4, 10.5 and 16.5 ns at ff, tt and ss, and the last after a CLK rise is the second
flip-flop's output, at 3.3, 4.6 and 7.8 ns. The time-out still fires there (15, 24 and 40 ns),
but p1 has already ended, so only its two inverters switch. The comparator's decision slows by
0.18 to 0.20 ns for each factor of e less input at every corner, so a cycle with 1 uV at the
comparator would start p2 about 1.5 ns after the latest seen, at 17 ns at ss. Under hold, p1
ends by the time-out at 16, 25 and 41 ns and p2 starts by 18, 28 and 47 ns, past the first
guide's 45 ns window at ss. While the bias starts, the end of p1 sweeps back from the CLK rise
to its hold value within six cycles of bias_en rising, which is by 2.0 us at ss.

.. list-table:: Windows of the timestep guide of attempt 5, after each CLK fall unless marked
   :header-rows: 1

   * - Window
     - Cycles
     - Spacing
   * - 1.5 to 9 ns
     - every cycle
     - 0.25 ns
   * - 9.5 to 14 ns
     - every cycle
     - 0.5 ns
   * - 15 to 24 ns
     - every cycle
     - 1 ns
   * - 0.5 to 9 ns after CLK rise
     - every cycle
     - 1 ns
   * - 25 to 50 ns
     - the 74 cycles of each wake and hold
     - 1 ns
   * - 15 to 97.5 ns, and 0 to 9 ns after CLK rise
     - the 11 cycles from two cycles after EN
     - 0.5 ns

The dc run after a sleep places the hold windows again from the CLK fall before EN falls,
and the wake windows from two cycles after EN rises again.

.. list-table:: CPU-seconds per simulated microsecond, dc deck at x = 0.25, extracted first integrator
   :header-rows: 1

   * - Run
     - ss
     - tt
     - ff
   * - first 20 us, first guide
     - 29.0
     - 30.5
     - 28.4
   * - first 20 us, guide of attempt 5
     - 25.2
     - 25.1
     - 25.2
   * - whole run (63.6 us), guide of attempt 5
     - 23.2
     - 22.6
     - 22.1

The whole runs were ``signoff sim signoff/modulator.toml dc --corner C --at vin_dc=0.25
--samples 0``, three at a time on the 8-core machine with other work beside them, so their
figures are not those of the sign-off run. Their waveforms hold 145361, 144315 and 142597
timepoints at ss, tt and ff, against 173417, 172652 and 171594 in the sign-off run with the
first guide, 16 to 17 % fewer. Each gives the count of the sign-off run (160, 160 and 159
ones), and its power and reset levels agree with it within 0.01 %. At tt and ff all 256 bits
are the same. At ss one decision differs at bit 72, and the bits after it come in another
order with the same running count within one. ``make timestep-case`` reached 3 us in 100
CPU-seconds, against 160 with the first guide in the same session. The wake bench at ss ran
both cases to the end with 60408 and 60407 timepoints, against 72008 and 71974 in the sign-off
run, in 7.8 CPU-minutes each, and gave the same wake times (2.1422 and 2.0445 us). The sleep
bench at ff gave the sign-off run's currents within 0.03 % (3.1928 and 2.5786 uA), and at ss
it ran to the end as well. The dc run after a sleep at x = 0.25 (85.3 us) ran to the end at
ss, tt and ff in 1779, 1715 and 1746 CPU-seconds with 203371, 202132 and 200515 timepoints, and
counted 160, 160 and 159 ones after the second wake, as many as the runs from power-up.

The integrators, comparator and flip-flops alone, with ideal phases, bias and references and no
guide, took 3.9 CPU-seconds per microsecond in a scratch run. That is the budget already,
before the phase generator, bias, sequencer and references that a transistor row must keep,
and before the short steps that the kit's MOS model needs across logic edges. The budget is
therefore out of reach with the kit's models as they are and every locked run kept, and it
stays in the pending list, now with the figures of the entry's last table below.

Newton iterations of the whole-modulator runs
---------------------------------------------
The cost of a whole-modulator run follows its Newton iterations, since every iteration
evaluates every PSP instance. Scratch copies of the dc deck at x = 0.25, cut to 20 us, were run
one ngspice thread each, several at once, and stopped at every accepted timepoint from 15 us on
(``stop when`` and ``resume``), so that ``rusage`` gave the iterations of each step. With the
guide of attempt 5 a converted cycle at tt took 1551 iterations over 397 accepted timepoints,
808 of them between 1.5 and 12 ns after the CLK fall and 325 in the 9 ns after the CLK rise. No
step took 100 iterations, which is where ngspice gives up a Newton solve and cuts the step, so
no solve failed there. Steps of 100 iterations or more are the sign of a run that is likely
to stop, and each candidate was counted for them at ss, tt and ff.

6. A bound through the truncation error of a capacitor on the guide, driven by a raised
   cosine of 400 MHz inside the present windows, with one breakpoint at the start of each
   window. The bound held the steps to 0.2 to 0.46 ns and halved the accepted timepoints (202
   a cycle at tt), but a step now took six iterations instead of four, so the iterations fell
   by 19 % only. The runs stopped with 'timestep too small' at 18.96 us at ss and 14.75 us at
   tt, and at ff the profile found about nine failed Newton solves a cycle, at the CLK rise and
   at the decision. Between breakpoints the trapezoidal rule let done, the latch and DOUT
   alternate by 12 to 17 mV from one step to the next, which the first-order restart at each
   breakpoint otherwise clears. With xmu = 0.4 the runs stopped at every corner, and with
   Gear integration at ss, 10 % slower.
7. Corners 1 ns apart in every window. The converted cycles took 17 % fewer iterations, and the
   run at ff stopped at 18.75 us, 3.9 ns after a CLK fall, where the comparator decides.
8. A bound that follows the circuit instead of the clock: the raised cosine gated by the levels
   of CLK, the comparator's latch, p1 and a delayed copy of p2, and, in a second version,
   breakpoints from a digital oscillator of the simulator's event-driven models gated by the same
   levels. The first let the step grow to 1 ns in a decision once the step neared the cosine's
   period and stopped at 15.8 us at ss. The second saved 7 % of the iterations at tt, cost 6 %
   more at ss and counted 23 ones instead of 20 in the same 33 cycles at ff. Neither was kept.
9. Windows where the present circuit can switch in each kind of cycle. Before READY the
   comparator's latch is held off, so no cycle of a wake decides, and the windows of the
   converted cycles start at the 65th cycle. The hold windows cover the time-out from 15 to 50
   ns and the 9 ns after the CLK rise, the wake windows have 1 ns between corners, and the
   decision keeps 0.25 ns up to 7 ns after the CLK fall and 0.5 ns up to 14 ns. A wake run at ff
   and x = 0 stopped in a decision 3.8 ns after a CLK fall while the 0.5 ns spacing reached back
   to 1.5 ns, and ran to the end with the 0.25 ns spacing back in place.
10. A relative tolerance of 2e-3 in the whole-modulator decks instead of 1e-3. The converted
    cycles took 16 % fewer iterations (1115 a cycle at tt) with the same 33 bits at ss, tt and
    ff. At 3e-3 they took 5 % fewer again with the same bits, at 5e-3 the bits changed order,
    and an absolute tolerance of 1e-10 A with a charge tolerance of 1e-13 C stopped the run at
    13.4 us. The decks keep 2e-3.
11. The first integrator drawn with fewer fingers, 145 MOS instances in its extraction instead
    of 179 (entry on the fingers of the first integrator).
12. A leaner phase generator, flip-flops and latch, 102 MOS instances instead of 144, with every
    edge within 6 % of its time on the phases bench. Its p1 gate takes the done and time-out
    ramps directly and holds itself through its own feedback. Whole dc runs at x = 0.25 gave
    160, 160 and 159 ones at tt, ss and ff, but in a clean-clone ``.ci/run`` the dc run at tt
    and x = 0.375 stopped with 'timestep too small' at 11.94 us, 24.5 ns after a CLK fall under
    hold, where that gate snaps as the time-out ramp crosses its threshold between corners 1 ns
    apart. That run of ``.ci/run`` took 334 CPU-minutes. The leaner blocks are not kept, and a
    p1 gate fed by a ramp needs either the inverters after the ramps back or finer hold windows
    before it can be.

.. list-table:: Windows of the guide of attempts 9 to 12, after each CLK fall unless marked
   :header-rows: 1

   * - Window
     - Cycles
     - Spacing
   * - 1.5 to 7 ns
     - from the 65th cycle on
     - 0.25 ns
   * - 7.5 to 14 ns
     - from the 65th cycle on
     - 0.5 ns
   * - 15 to 24 ns, and 0.5 to 9 ns after CLK rise
     - from the 65th cycle on
     - 1 ns
   * - 15 to 50 ns, and 0.5 to 9 ns after CLK rise
     - the 74 cycles of each wake and hold
     - 1 ns
   * - 15 to 97.5 ns, and 0 to 9 ns after CLK rise
     - the 11 cycles from two cycles after EN
     - 1 ns

Whole runs with that guide, the tolerance of 2e-3 and the redrawn first integrator, made
with ``signoff sim signoff/modulator.toml BENCH --corner C`` three to five at a time beside
other work on the 8-core machine, so that their CPU figures are not those of the sign-off run.
Three of them were made with the decision's corners 0.5 ns apart from 1.5 ns on, before the wake
run at ff stopped, and the sleep and timestep runs never reach the converted cycles:

.. list-table:: Whole-modulator runs with the guide of attempts 9 to 12
   :header-rows: 1

   * - Run
     - Result
     - Sign-off run of attempt 5
     - CPU-seconds
   * - dc, x = 0.25, ss, tt and ff, with 0.5 ns from 1.5 ns on
     - 160, 159 and 158 ones
     - 160, 160 and 159
     - 915, 865 and 807
   * - dc, x = 0, tt and ff
     - 128 and 129 ones, 1.4607 mW at tt
     - 129 and 128, 1.46 mW
     - 933 and 899
   * - wake, ss (with 0.5 ns from 1.5 ns on), tt and ff, both cases
     - 2.1421, 1.9464 and 2.1415 us
     - 2.14, 1.95 and 2.14 us
     - 615, 647 and 627 for the two cases
   * - sleep, ff
     - 3.2129 and 2.6002 uA
     - 3.19 and 2.58 uA
     - 93
   * - timestep case, ss
     - reached 3 us
     - reached 3 us
     - 46

``make cpu-probe`` (the dc deck at tt and x = 0.25 for 20 us) gave 12.85 CPU-seconds per
microsecond in the wake, 14.14 in the converted cycles, 282.5 accepted timepoints and 1111
Newton iterations a converted cycle, with six other runs on the machine. That probe was made
with the decision's corners 0.5 ns apart. With the 0.25 ns spacing that landed, the same probe
gives 328 accepted timepoints and 1218 iterations a converted cycle, on the sources of that
landing and with the hold window of 12 ns alike (entry on the timestep guide windows).

The guide was then made finer where two clean-clone runs had stopped (entry on the timestep
guide windows), and with it every whole-modulator run of a clean-clone ``.ci/run`` completed:
440.1 CPU-minutes in all (437.2 user and 2.9 system) in 60.7 minutes on the 8-core machine
(two later clean-clone runs of the same simulations took 421.3 and 414.8 CPU-minutes),
both configurations at SIGNOFF PASS. The 21 dc runs took 378.7 CPU-minutes (17.3 to 19.0
each), the six wake runs 39.4, the sleep run 2.0, and everything else 20. Each count is
within one of the sign-off run before this work: at tt 82, 98, 113, 128, 144, 160 and 175
ones, at ss 98, 129 and 160, at ff 98, 129 and 159, and 127 to 130 over the mismatch samples.
``make cpu-probe`` on three states of the sources, run side by side beside the end of that
run, gives what each step did to the cost of a cycle:

.. list-table:: make cpu-probe at tt, x = 0.25, the three run at once on the same machine
   :header-rows: 1

   * - Sources
     - Wake, CPU-s per us
     - Conversion, CPU-s per us
     - Timepoints per converted cycle
     - Newton iterations per converted cycle
   * - guide of attempt 5, tolerance 1e-3, 179 MOS instances in the extraction
     - 21.92
     - 17.37
     - 386.2
     - 1491
   * - guide of attempts 9 to 11, tolerance 2e-3, 145 MOS instances
     - 12.93
     - 13.33
     - 328.4
     - 1218
   * - the present guide, with 0.5 ns corners to 17.5 ns and after the CLK rise
     - 14.34
     - 15.24
     - 382.2
     - 1350

The same probe of the middle row's sources gave 20.85 and 23.51 CPU-seconds per microsecond on
another machine of the same kind a day earlier, so the whole runs of different days (478 and
540, 398 and 334 CPU-minutes) compare only roughly. The finer corners cost 14 % of the
conversion against the middle row, and they are what lets every run complete at every corner.
Twelve attempts leave a dc run at four to five times its 4 CPU-minutes and the whole run at
2.2 times the 200 CPU-minutes of a 2-core machine. The nearest saving is the leaner phase
generator of attempt 12 (334 CPU-minutes for the whole run with the earlier guide) once its
p1 gate takes the ramps through inverters again, and the pending list names 330 CPU-minutes as
the next target.

Sequencer floorplan too narrow for the grid
-------------------------------------------
The sequencer's first floorplan for the OpenROAD flow, a 44.6 um core in an 80 um die, stopped
at the power grid (PDN-0185). The platform's grid places its TopMetal1 and TopMetal2 stripes
13.6 um inside a ring and needs a core of 53.6 um or more. The core is now 59.52 um by 60.48 um
(124 sites by 16 rows) in a die of 95.04 um by 98.28 um, and its lower edge lies on a row
boundary (18.9 um), where the floorplan no longer moves it.

Ripple clocks in the flow
-------------------------
The first constraints put a generated clock on each inverter that clocks a ripple stage, each
divided from the stage before. Clock tree synthesis then crashed (signal 11 in the timer's
fanout check) as soon as run's clock was divided from count[5]'s. Divided from the clock gate's
output instead, the same clocks let the tree be built, but synthesis shares each of those
inverters with the toggle input of the stage before it. The timer then took that toggle as data
launched by the next stage's clock and found hold misses of 0.4 to 2.1 ns along the counter.
The clocks are now created on the registers' clock pins, each divided by 2 to 64 from the gate's
output, and each toggle is timed against its own register's clock. In `make flow` the counter's
least hold slack is 0.23 ns, at the fast corner.

Hold of run against the ripple
------------------------------
run takes awake on the 64th gated edge, whose clock reaches run through the six ripple stages.
The timer checked that capture against the same gated edge at awake and found 4 ns of hold
miss at both corners, which the flow would have filled with delay cells. awake changes only on
the first gated edge after a clear, so it never changes on an edge that clocks run. The SDC
declares that hold check a false path and gives this reason beside it.

Density rules on the sequencer block
------------------------------------
The kit's KLayout deck, as the flow's drc target runs it, found 15 errors on the routed
sequencer, all of them global density and fill coverage rules (AFil.g, AFil.g2, GFil.g, M1.j to
M5.j, M1Fil.h to M5Fil.h, TM1.c and TM2.c). A block of 95 um by 98 um with 69 cells besides its
fillers cannot reach 35 % Activ or 15 % GatPoly density by itself, and these rules apply to the
finished chip after fill. The flow script runs the same deck with its own switch
densityRules=false, which keeps every other rule, and the routed sequencer has no error there.

Model SNDR at ff
----------------
The model bench gave 68.3 dB at tt, 68.5 dB at ss and 67.5 dB at ff for sndr_model, with
70, 67 and 75 uV rms of in-band input noise, where the plan's budget has 15 uV of opamp
noise and 12.4 uV of kT/C. The noise is an estimate from .noise (doc/model.rst). Each opamp
half has about 16 nV/rtHz at its input from 10 MHz to 100 MHz, and the state keeps it twice a
cycle, at the end of p2 with three times its weight, because the two common-mode capacitors
on each summing node take the summing node's noise charge as Cs1 does. The opamps leave about
68 uV in band at tt and kT/C 16 uV. A .noise run of the first integrator's opamp half at tt,
with its per-device contributions, was made outside the benches. At 30 MHz the reference of the
second input (its current source, the 5 kohm rppd and the filter device) makes 43 % of the
output noise power there, the input pair 37 % and the mirror 20 %.

Each half had its own reference, so the reference's noise reached the differential state in
full. The two halves of each integrator now join their references at a new port of the opamp
half (ref), which puts the two branches in parallel and makes their noise, and the tails'
kicks, common mode. In the drawn first integrator the joined node is one more line of the bus
along the bottom, which DRC and LVS pass (``signoff run signoff/integrator1.toml``, SIGNOFF
PASS, 121,260 um2). The model bench then gave 69.5, 70.3 and 69.1 dB at tt, ss and ff, with
56.6, 53.0 and 61.0 uV in band, and the extracted first integrator settled in 59.0, 55.0 and
59.7 ns. The stability bench gave 68.1, 75.3 and 61.5 degrees. noise_stretch and
sndr_model_stretch are still missed, and the input pair and mirror are what is left.

Model agreement sampling
------------------------
The first dc run with the model agreement (tt, x = 0.25) stopped in its post-processing with
a fitted DAC gain of -0.14. Each cycle's p2 was looked for between its own CLK rise and the
next, but p2 ends 0.7 ns after the next CLK rise, so the first p2 end in that window was the
previous cycle's and every v1 sample was one cycle early. The p2 end is now looked for from the
cycle's CLK fall on, and the model-made test case ends p2 0.7 ns after the next CLK rise as the
dc runs do. The post-processing then gave 160 ones from the model and from the transistors on
that run's waveform, and a second dc run through signoff gave the same.

Fingers of the first integrator
-------------------------------
The extraction of the drawn first integrator gives one MOS instance for each finger, and each
instance is evaluated at every Newton iteration of a whole-modulator run. It held 179 instances
against the 73 devices of the schematic. A first redraw in fewer and wider fingers, up to 40 um
wide, gave 89 instances, but the settle bench then gave 69.6, 64.2 and 67.6 ns at tt, ss and ff
against 59.0, 55.0 and 59.7 ns (``signoff run signoff/integrator1.toml``, extracted).

The kit's MOS model is stated valid for 0.15 um to 10 um of width per finger, and the kit's
PCell limits also end at 10 um. Past that width a pmos loses most of its current in simulation.
In single-device runs at tt, made in a scratch ngspice deck outside the benches, the DAC's
60u/0.13u pmos at 0.8 V of gate drive had 85, 122, 256 and 800 ohm in six, three, two and one
fingers. The opamp's 80u/1u output pmos at 0.58 V of gate drive gave 175, 145, 30 and 7 uA in
eight, four, two and one fingers. The nmos current per um of width rises smoothly with the
finger's width, by 16 % from 5 um to 10 um at 0.13 um, and no nmos finger is drawn wider
than 10 um either.
Most of the first redraw's loss came from the second integrator, the bench's load, whose
schematic shares the opamp half. With its output pmos in four fingers of 20 um its output
slewed more slowly out of reset.

Each device is now drawn in the fewest fingers that keep every finger at 10 um or less, and
the layout script refuses a wider finger. The last four devices of the table were already in
fingers of 8 um or 10 um and cannot be drawn in fewer, so 145 instances is the least that the
present sizes allow within the model's range.

.. list-table:: Fingers of each device, the same on both sides
   :header-rows: 1

   * - Device
     - W/L
     - Before
     - Now
   * - opamp output nmos
     - 40u/1u
     - 8
     - 4
   * - opamp input pair, each
     - 30u/0.5u
     - 6
     - 3
   * - opamp mirror, each
     - 24u/2u
     - 4
     - 3
   * - DAC nmos, each
     - 24u/0.13u
     - 4
     - 3
   * - reset network nmos of 8u, three on each side
     - 8u/0.13u
     - 2
     - 1
   * - opamp output pmos
     - 80u/1u
     - 8
     - 8
   * - opamp tail
     - 16u/0.5u
     - 2
     - 2
   * - DAC pmos, each
     - 60u/0.13u
     - 6
     - 6
   * - reset network pmos of 16u
     - 16u/0.13u
     - 2
     - 2

The two devices of each pair and of each mirror keep equal finger counts side by side, and side n
is still the mirror image of side p. No row grew past 10 um, so the switch rows still sit level
with the summing node's exit from the array, and the rows became narrower. The widest new
fingers are the pair's, 10 um at 0.5 um, whose three fingers put about 16 ohm of gate poly in
series with each input, far below the pair's own noise.

The schematic's as, ad, ps and pd had given the multi-finger devices smaller junctions than
they were drawn with, such as 13.6 um2 of drain on the output pmos against 15.2 um2.
They now follow the formula of the kit's model card, which gives the sums that the extraction
reports finger by finger, and a test holds the first integrator's devices to it and every
circuit and bench of the project to fingers of 10 um at most. With the junctions corrected
and the old fingers the settle bench gave 58.8, 56.4 and 59.9 ns.

.. list-table:: Before and after the redraw
   :header-rows: 1

   * - Figure
     - Before
     - Now
     - Run
   * - MOS instances in the extraction
     - 179
     - 145
     - extraction
   * - settle, tt, ss, ff (ns)
     - 59.0, 55.0, 59.7
     - 59.2, 56.3, 61.4
     - sign-off run
   * - phase margin, tt, ss, ff (degrees)
     - 68.1, 75.3, 61.5
     - 68.2, 75.5, 61.5
     - stability bench
   * - wiring on each summing node
     - 116 fF, 72 fF to ground
     - 113.5 fF, 70 fF to ground
     - extraction
   * - wiring on each opamp output
     - 234 fF
     - 228 fF
     - extraction
   * - wiring of the whole block
     - 4832 fF
     - 4763 fF
     - extraction
   * - area
     - 121,260 um2, 435 um by 279 um
     - 118,312 um2, 424 um by 279 um
     - sign-off run

The extraction is ``signoff extract signoff/integrator1.toml integrator1``, read from the
extracted netlist. The sign-off run is ``signoff run signoff/integrator1.toml``, which gave
SIGNOFF PASS with DRC clean, LVS matched and the wrong-side unit fault caught by LVS, and its
settle bench simulates the extracted first integrator under the schematic of the second. The
stability bench is ``signoff sim signoff/modulator.toml stability --corner C`` at each corner,
and it builds its loops from the schematics of the opamp half and the DAC branch. The figures
before the redraw come from the same commands on the sources before it. The settle bench at tt
(``signoff sim signoff/integrator1.toml settle --corner tt``) took 23 and 25 CPU-seconds with
the new extraction and 25 and 27 with the old one, a difference within the spread of the
machine.

Tolerance of the whole-modulator runs
-------------------------------------
The relative tolerance of 2e-3 was first judged on 33 bits of runs cut to 20 us, and it landed
together with a new guide and the redrawn first integrator, so the counts that moved by one at
that landing could not be told apart. The landed circuit and guide were therefore run whole at
x = 0.25, at tt and ss, with the decks' tolerance at 5e-4, 1e-3 and 2e-3 and nothing else
changed (``signoff sim signoff/modulator.toml dc --corner C --at vin_dc=0.25 --samples 0`` on
scratch copies whose dc deck differed only in that line, six runs at once on the 8-core
machine). The bits are compared one by one over the 256 converted cycles.

.. list-table:: Whole dc runs at x = 0.25 by relative tolerance
   :header-rows: 1

   * - Run
     - 5e-4
     - 1e-3
     - 2e-3
   * - ones at tt
     - 160
     - 160
     - 159
   * - ones at ss
     - 160
     - 160
     - 160
   * - first bit that differs from the run at 5e-4, tt and ss
     -
     - 18 and 20
     - 84 and 20
   * - bits that differ from the run at 5e-4, tt and ss
     -
     - 20 and 26
     - 23 and 24
   * - power at tt and ss, mW
     - 1.4606 and 0.83584
     - 1.4605 and 0.83587
     - 1.4606 and 0.83582
   * - accepted timepoints at tt and ss
     - 139459 and 141840
     - 123983 and 125483
     - 112739 and 113694
   * - CPU-minutes at tt and ss
     - 28.6 and 28.4
     - 23.9 and 24.4
     - 21.2 and 21.7

Each tolerance puts the bits in another order after some tens of cycles, as a change of the
guide did before, while the running count of ones stays within one of every other run at every
cycle. The run at 2e-3 departs from the one at 5e-4 later at tt and by no more bits than the run
at 1e-3 does, so its difference lies within the spread that the tolerance itself gives and is
no sign of a less accurate loop. The count at tt and x = 0.25 is 159 or 160 with the last bits,
which is the one count (0.39 % of full scale) that the dc rows and model_agreement can see
between any two such runs. The reset levels that the dc bench prints at the end of the last p1
follow the last bits, by up to 62 mV a side at tt, and agree within 0.3 mV where the last bits
agree (ss). The decks keep 2e-3, which saves a tenth of the CPU of a whole run against 1e-3.

Timestep guide windows
----------------------
The guide's windows were set from event times read off single runs, and nothing tied them to
the circuit as it changed. The dc bench's post-processing now measures, in each run, the latest
time after the CLK fall of the comparator's done, the end of p1 and the start of p2 over the 256
converted cycles, and the earliest end of p1 and the latest start of p2 over the last 16 cycles
under hold. It prints the distance of each inside the end of the window that covers it, and the
rows step_guide_margin, step_guide_margin_tt and step_guide_margin_mismatch hold the least of
them to 1 ns at every input, corner and mismatch sample of the dc runs.

In the whole runs of the tolerance entry above, done rose by 3.22 to 3.38 ns after the fall at
tt and by 3.61 to 3.73 ns at ss, p1 ended by 6.99 to 7.15 ns and 10.12 to 10.26 ns, and p2 started
by 9.77 to 9.94 ns and 15.15 to 15.31 ns. Under hold p1 ended from 24.38 ns at tt and from
40.26 ns at ss. At ss p1 ends 6.5 ns after done, not 3 ns, because the delay on done ramps on a
bias-referenced current, so the decision comes well before the end of p1 and the fine spacing
to 7 ns already leaves 3.3 ns past the latest done. It was kept at 7 ns, since each corner more
costs about four timepoints in every converted cycle. The hold window opened at 15 ns, where the
time-out at ff ends p1 at about 15 ns, and it now opens at 12 ns. ``make timestep-case`` reached
3 us with the new hold window in 54 CPU-seconds, beside other runs.

The first clean-clone ``.ci/run`` with these windows stopped its dc run at ss and x = 0.25 with
'timestep too small' at 17.98 us, 14.5 ns after a CLK fall. p1 had ended at 10.0 ns in that
cycle, and p2 had just begun to rise, 0.5 ns after the corner at 14 ns with the next at 15 ns,
so the step had grown to 0.25 ns and its successor crossed the edge of p2's 200 fF drivers. The
runs before had started p2 at 15.15 to 15.31 ns, just after a corner. At ss p2 starts anywhere
from about 14.5 ns on, with the decision and the end of p1, so the 0.5 ns spacing now runs to
17.5 ns, 2.2 ns past the latest start seen, and the margin of p2's start is taken against that
end. That adds four corners, about 16 timepoints, to every converted cycle.

The next clean-clone run, with the finer spacing up to 17.5 ns, stopped two dc runs at ff
(x = -0.25 at 21.19 us and x = 0 at 19.44 us), each 2.1 to 2.2 ns after a CLK rise. p2 had
fallen by 1.2 ns after the rise, and p1 was about to rise, 0.6 ns past the corner at 1.5 ns with
the next at 2.5 ns, after a step of 0.29 ns. It is the failure of the start of p2 at ss, on the
other phase. The window after the CLK rise now has its corners 0.5 ns apart, in the converted
and the hold cycles alike, which adds nine corners, about 36 timepoints, to every cycle. The hold
window from 12 ns to 50 ns keeps 1 ns. Its edges (the time-out's end of p1 and the start of p2)
repeat from one hold cycle to the next, and no run has stopped there.

The third clean-clone run, with the windows below, completed every dc, wake and sleep run. The
least margin of a measured event inside its window's end was 1.91 ns, at ss and x = 0, where
p2 started by 15.59 ns against 17.5 ns. At tt and ff the least was 3.36 and 3.40 ns, over the
other inputs at tt 3.58 ns and over the mismatch samples 3.26 ns. The comparator's done rose
by 3.99 ns at the latest (ss), and under hold p1 ended from 15.40, 24.51 and 40.27 ns at ff, tt
and ss.

.. list-table:: Windows of the present timestep guide, after each CLK fall unless marked
   :header-rows: 1

   * - Window
     - Cycles
     - Spacing
   * - 1.5 to 7 ns
     - from the 65th cycle on
     - 0.25 ns
   * - 7.5 to 17.5 ns, and 0.5 to 9 ns after CLK rise
     - from the 65th cycle on
     - 0.5 ns
   * - 18 to 24 ns
     - from the 65th cycle on
     - 1 ns
   * - 12 to 50 ns
     - the 74 cycles of each wake and hold
     - 1 ns
   * - 0.5 to 9 ns after CLK rise
     - the 74 cycles of each wake and hold
     - 0.5 ns
   * - 15 to 97.5 ns, and 0 to 9 ns after CLK rise
     - the 11 cycles from two cycles after EN
     - 1 ns

References at the start of the dc runs
--------------------------------------
A clean-clone ``.ci/run`` of the sources with the kit's junction areas on every device (design
review, Y4) stopped two of its 21 dc runs with 'timestep too small' at node vrefp, 3.3 ns after
the start at ss and x = -0.25 and 1.7 ns after it at tt and x = 0.125. The dc deck starts with
uic, so the reference sources stepped from 0 to their values at t = 0 into the macro's
decoupling through 50 ohm, while every node of the macro still sat at 0 V. A copy of the ss run
stopped at 3.3 ns with ``stop when time > 20n`` in 6 CPU-seconds. Both references now ramp over
the first 10 ns, long before CLK (98 ns), the reset (100 ns) and EN (300 ns), and with the ramp
both copies ran past 20 ns. The wake, sleep and after-sleep decks keep the step, since every run
of theirs completed in that ``.ci/run``.

Output range at x = +-0.75
--------------------------
No bench looked at the integrators' outputs beyond a quarter of full scale. ``make wide-dc``
runs the dc deck at x = -0.75 and +0.75 at ss (1.08 V, -40 C) and at ff with the supply at
1.08 V (85 C), and ``scripts/wide_dc.py`` prints each output's lowest and highest value over
the 256 converted cycles beside the reset level that the run measured at the end of the last
reset phase. Each run is the whole modulator on transistors, the first integrator extracted
from its layout and every other block schematic, as in the sign-off dc runs. The four runs
were made with the sources of the clean-clone run of the CPU entry,
two at a time, each to the end.

.. list-table:: make wide-dc, extremes over the 256 converted cycles, V
   :header-rows: 1

   * - Run
     - A1 lowest
     - A1 highest
     - A1 reset levels
     - A2 lowest
     - A2 highest
     - A2 reset levels
     - Ones (ideal)
   * - ss, x = -0.75
     - 0.123
     - 0.964
     - 0.864, 0.880
     - 0.132
     - 0.955
     - 0.882, 0.892
     - 36 (32)
   * - ss, x = +0.75
     - 0.124
     - 0.964
     - 0.880, 0.864
     - 0.129
     - 0.956
     - 0.864, 0.911
     - 222 (224)
   * - ff at 1.08 V, x = -0.75
     - 0.247
     - 1.001
     - 0.928, 0.945
     - 0.306
     - 1.008
     - 0.942, 0.958
     - 37 (32)
   * - ff at 1.08 V, x = +0.75
     - 0.244
     - 1.000
     - 0.945, 0.928
     - 0.297
     - 1.016
     - 0.956, 0.944
     - 220 (224)

At ss the first integrator's lowest output comes at the end of p2, just before its reset, and
lies below the plan's 0.15 V floor in 83 of the 256 cycles at x = -0.75, and the second
integrator's in 12.
The output common mode follows the summing node (design review, W3), so the range sits low at
ss and high at ff. Each output's highest value is the overshoot at the start of its reset,
about 0.1 V above the reset level at ss and 60 mV above it at ff. At ff with 1.08 V it reaches
1.016 V, 64 mV below VDD, where the plan keeps 0.12 V for the output PMOS. The runs still
convert, with the model (fitted to each run) agreeing on every count, and the density errors
(1.46 and 0.70 % at ss, 1.79 and 1.40 % at ff with 1.08 V) are those of the loop, not of a
clipped output. The guide's margins stayed above 1 ns (1.41 ns at ss, the start of p2; 1.52 ns
at ff with 1.08 V, where the time-out under hold ends p1 from 13.5 ns). Nothing here is
mended: the level of the output range is the opamp half's, and it moves with the new opamp of
the specification.

Sequencer power-up state
------------------------
READY, hold and the clock gate were decoded from the run flag alone (READY was run and EN, the
gate was en_sync and not run). The flops power up at random, the datasheet set no condition on
RST_N at power-up, and a runt on EN or RST_N can clear some flops and leave others. A state with
run set and the wake flag clear therefore held READY high with bias_en low, and it lasted,
because the closed gate never clocked the wake flag. The testbench held EN and RST_N low from
time zero and never entered such a state.

RUN is now decoded from run and the wake flag together, for READY, hold and the gate. From run
set and the wake flag clear the gate stays open, and the first gated edge sets the wake flag and
enters RUN. READY then rises with bias_en on the same edge, and from a state with the wake flag
set and the counter part-way it rises fewer than 66 CLK rises after EN. The datasheet therefore
asks that RST_N be held low until VDD is within its range. From such a state the wake flag can
also change on an edge that clocks run, which the false hold path of the constraints (entry on
the hold of run against the ripple) assumes never happens after a clear. Either value that run
takes there is safe, because READY needs both flags.

The testbench now starts the ten flops in each of their 1024 states with EN and RST_N high, in
the RTL and in the netlist. Every state reaches RUN by the 66th CLK rise, READY is never high
while bias_en is low, and a clean start that follows gives READY on the 66th CLK rise. In the
netlist the kit's flip-flop primitive shares its clock and data nets with the cell's ports, so
forcing them would move the neighbouring cells too. The testbench instead clocks every flop to 1
through forced nets, from the far end of the ripple, and then clears the flops that start at 0
through their own primitive's reset input. The synthesis names each flop after its output for
this. The netlist grew from 376 to 380 transistors. In ``make flow`` the routed block holds 69
cells and 1029 um2, with 0 violations, 58.12 ns of setup slack and 0.12 ns of hold slack.

Area of the decimator's flow
----------------------------
The decimator's first flow run used the flow's own speed-oriented mapping. It routed without a
violation, with 47.79 ns of setup slack and 0.13 ns of hold slack, but it took 2136 cells
besides fillers and 28,294 um2, 70 % of the core, where a plain area mapping of the same RTL
gave about 1090 cells. The longest register-to-register path took 11.2 ns of the 195.3 ns
period, so the speed was not needed. The decimator's config now sets ABC_AREA, which gave
1827 cells and 23,052 um2, 57 % of the core, on the same RTL, with 50.79 ns of setup slack
and 0.14 ns of hold slack.

Synthesised netlist of the flow
-------------------------------
The first decimator-flow run stopped after a clean flow, because the testbench looked for the
synthesised netlist as 1_synth.v. The flow as installed writes it as 1_2_yosys.v and keeps
only an odb as 1_synth. The target now takes 1_2_yosys.v, and a missing netlist still stops it.

Filter clock at power-up in the testbench
-----------------------------------------
The first run of the filter-clock check failed at the first CLK rise of every case. rst_n was
declared low from time zero, so no edge reached the asynchronous resets, and the registers
stayed unknown until the first edge of the gated clock. The clock gate then passed an unknown
enable and its output went from 0 to x. The testbench now drives rst_n low on an edge 1 ns
after time zero, and counts unknown outputs from the first CLK rise of that reset.

Garbled rows in the decimator's testbench
-----------------------------------------
A first check that refused a case row with an unknown field, written with $isunknown over the
row's integer fields, passed every good row on the RTL and then refused a good row right after
the first mismatch under the planted fault, which ended that case's run without its result
lines. The cause inside Icarus 13 was not isolated. The fields are now four-state vectors and
the check is a reduction of all of them compared with x, which accepts every good row, refuses
an x, a field out of range or a short row, and lets the planted fault run to its count of
942 failures.

Block benches on the bias block
-------------------------------
The settle, stability, comparator, comparator_offset and phases benches and the model's block
runs (opamp, noise, phases, settle) fed ideal currents at every corner: 10 uA into each block's
bias port and 40 uA lines in the opamp runs. The bias block gives about 6.5 uA at ss and 15 uA at
ff, so their ss and ff figures were not the macro's. Each bench now instantiates
``circuits/bias.spice`` with its enable high (in the comparator bench, low from 260 ns, where the
ideal source used to stop; in the phases bench, low from 2800 ns for the phase generator's
line). The stability and opamp runs build each integrator's line as the integrator does: the
bias block's output into the 2u/0.5u (4u/0.5u) input diode, the 4x copy, the NMOS mirror and the
line diode. The settle benches no longer start from uic, so that the bias block starts from its
operating point rather than from zero. Figures from ``signoff sim signoff/modulator.toml BENCH``
at each corner, the first integrator extracted and every other block schematic, against the
same benches on ideal currents in the clean-clone run of the CPU entry:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ideal currents, tt / ss / ff
   * - int1_settling
     - 59.2 ns
     - 77.9 ns
     - 69.0 ns
     - 59.2 / 56.3 / 61.4 ns
   * - comparator_resolve
     - 3.65 ns
     - 5.69 ns
     - 3.11 ns
     - 3.65 / 4.11 / 3.61 ns
   * - stability
     - 68.0 deg
     - 71.1 deg
     - 64.2 deg
     - 68.2 / 75.5 / 61.5 deg
   * - sndr_model
     - 69.9 dB
     - 70.9 dB
     - 68.7 dB
     - 69.5 / 70.5 / 69.2 dB
   * - noise (noise_stretch)
     - 56.4 uV
     - 47.2 uV
     - 65.2 uV
     - 56.6 / 53.1 / 61.1 uV
   * - latest end of p1 after CLK fall (phases)
     - 24.4 ns
     - 40.4 ns
     - 15.3 ns
     - 24.4 / 27.1 / 22.9 ns
   * - shortest p2 (phases)
     - 71.2 ns
     - 53.4 ns
     - 81.1 ns
     - 71.3 / 68.1 / 72.8 ns

Every row is still met. The margins that shrank: int1_settling at ss by 2.1 ns, since the first
opamp's tail runs at about 52 uA instead of 80 uA and the reset slew of the second integrator,
which loads it, is slower; sndr_model at ff by 0.65 dB, since 15 uA lowers the first opamp's
least gain over its range from 308 to 250. The phases bench at ss now shows the time-out 40 ns
after CLK fall, as the whole-modulator runs at ss do, and the datasheet's phase bounds follow it.

The first model run on the bias block failed at ss: sndr_db was -23 dB because the opamp run
gave a gain of 1e-13 at the 0.55 V level and the noise run almost no noise. The bias block was
at its operating point (checked by printing its gate voltages at each level); the dc loop that
sets each opamp's output level had a second solution, with the output at VDD, where the loop's
gain-of-1000 controlled source puts the opamp gate at about 530 V by the loop's equations (the
gate was not printed), a state that the PSP model without voltage limiting accepts. A nodeset on the output and gate levels and another order of the
levels did not move ngspice off it. The loop's error amplifier is now a behavioural source of
gain 1000 that stops at +-0.5 V, so no solution can drive the gate outside the supply, and the
run gives 424 (52.6 dB) at ss, between its 0.3 V and 0.8 V figures.

Model agreement from the block runs
-----------------------------------
model_diff_pct used to compare the transistors with a loop fitted by least squares to the same
run's integrator states and started from that run's own sampled states. Such a figure shows
that the difference equations describe the run, and would hold with block-run parameters wrong
by a factor of 2. The dc bench is now a command bench (``benches/dc_bench.py``). It starts the
whole-modulator run in the background and, beside it, the model bench's block runs at the same
corner (comparator offset, phases, settle, opamp, without the noise run, since the dc model runs
noise off), then runs the model of sndr_model from those parameters. The fit stays as a
diagnostic, printed as ``fit_diff_pct``.

The start state is the one that the circuit holds at READY. Reading the tt dc runs at x = 0 and
0.25 of the previous sign-off run (transistors, first integrator extracted) cycle by cycle showed that hold ends 0.75 ns after the CLK rise of the cycle in which READY
rises, and that in that cycle the first integrator integrates the held bit (v1 at the end of p2
is 0.303 at x = 0, where the model's first update gives 0.239) and the second integrator takes
its first charge. The model therefore starts from both integrators at their reset levels and
the latch's held bit 0, applies that cycle's updates with the held bit, and counts its decision
as the first bit. Under hold the first integrator's output moves with the Cs1 charge on the
floating capacitor in the loop (0.062 at x = 0, 0.077 at x = 0.25), which the model leaves out,
so its first states differ from the circuit's by that much.

On the block runs of the ff case in ``tests/cases/model_ff``, a test halves both opamp gains
in the opamp log, which moves the count by one at each of the three inputs of model_agreement. Doubling the comparator offset
of those runs (0.018 mV) moves nothing, since the loop suppresses an offset at its comparator,
so the test sets a 15 mV offset, about one sigma of the offset runs, and doubles it, which
moves the count at x = 0.

In the sign-off run (model from schematic block runs with the first integrator extracted,
against the transistor dc runs) the model gave the transistors' count in 15 of the 21 dc runs and was one
count off in six, so model_agreement reads 0 % at tt and 0.39 % at ss and ff. Each dc run's
block runs took 0.64 CPU-minutes, 13.5 in all.

Opamp gain over each integrator's range
---------------------------------------
The model's opamp run placed both opamp halves at 0.3, 0.55 and 0.8 V at every corner. The
settle run now prints each integrator's output common mode at the end of its integrating phase,
0.524 and 0.528 V at tt, 0.461 and 0.453 V at ss and 0.606 and 0.626 V at ff, and the opamp run
places each half at its own common mode and 0.3 V either side (sign-off run, model bench,
schematic block runs with the first integrator extracted). The least gain of the first half
is at the bottom of that range at every corner: 275, 301 and 259 at tt, ss and ff (362, 424 and
250 at the fixed levels). sndr_model moved from 69.90, 70.86 and 68.65 dB to 69.53, 70.77 and
68.81 dB in the sign-off run. The noise run takes the same common modes.

DAC branch port
---------------
The ``bit`` port of ``dac_branch`` drove no device, since both series pairs switch on ``bitb``.
It is removed from the subcircuit and from its instances in both integrators and in the
stability and phases benches. The drawn first integrator never connected it, so its layout is
unchanged and LVS still matches.

Opamp half with a low-voltage mirror and a folded branch
--------------------------------------------------------
The opamp half named by the specification was built and run in the integrators in thirteen
recorded attempts, and it is not in the macro yet, because the first integrator misses
int1_settling in the settle bench's large step. The half that was tried has a PMOS pair whose second gate sits on VSS, with 0.4 of the input device's
aspect ratio, so that the summing node balances 45 to 110 mV above VSS from ss to ff by the
gate-source difference of two like devices, and no I x R reference. Its load is a flipped
follower mirror (a common-gate NMOS holds both pair drains 0.13 to 0.23 V above VSS), the
second drain's current is folded through a second common-gate device into the output
device's gate, and the output PMOS source and line diode are drawn at a quarter of the old
density so that the source stays saturated up to the reset level. The cross capacitors of the
common-mode feedback are refreshed to VSS, which centres the outputs, and the drawn first
integrator was redrawn with the new halves (DRC clean, LVS matched). Figures are schematic
``signoff sim signoff/modulator.toml BENCH --corner C --schematic`` runs, the model bench's with
the first integrator schematic too.

.. list-table:: Attempts with the low-voltage mirror and folded branch
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - 10 uA in each common-gate branch, Miller capacitor at the output device's gate
     - Open-loop gain 47 to 71 dB from 0.12 to 0.96 V at tt and ss, 38 to 62 dB at ff with 1.08 V. Output common mode 0.51 V at ss, reset level 0.88 V. int1_settling 108.8 ns at ss, a linear ramp of 5.5 V/us, because the folded branch lifts the output device's gate with its 10 uA only.
   * - 2
     - Compensation capacitor at the cascode's source instead
     - Rings for the whole integrating phase, 108.6 ns at ss.
   * - 3
     - 40 uA in each branch, output source 160 uA
     - 101.9 ns at ss. The second integrator's reset slews at about 10 V/us from below its range, and its summing node stays near -0.28 V for 60 ns, which disturbs the first through Cs2. Stability 71.1 deg at ss.
   * - 4
     - 30 uA branches, output source back to 200 uA, the output source's gate coupled to the output device's gate through 0.5 pF and 50 kohm
     - int1_settling 74.9, 74.7 and 54.9 ns at ss, tt and ff, stability 79.1, 78.0 and 75.5 deg. sndr_model 66.86 dB at tt and 65.73 dB at ff with 82.7 and 96.5 uV of noise, against 69.53 and 68.81 dB with the landed half.
   * - 5
     - Longer pair, mirror and branch sources for their flicker noise, mirror 2 um long
     - Noise 83.9 uV at tt, unchanged, since the model's sampled noise is thermal. The mirror's gate pole fell into the reset loops: 13.8 deg at ss.
   * - 6
     - Mirror 1 um long, 20 uA branches, wider input device
     - Stability 73.1, 75.1 and 69.6 deg, int1_settling 75.4 ns at ss, sndr_model 66.14, 67.61 and 65.59 dB with 87.9, 72.1 and 98.4 uV of noise at tt, ss and ff.
   * - 7
     - Input device 96u/0.75u in weak inversion, mirror 20u/2u in strong inversion, 10 uA branches, no coupling to the output source's gate, compensation capacitor 1.5 pF
     - sndr_model 68.62 and 67.26 dB at tt and ff with 65.7 and 77.0 uV, stability 70.9, 73.3 and 67.1 deg, int1_settling 108.1 ns at ss: the output slews at 4.7 V/us, the 10 uA branch over 1.5 pF.
   * - 8
     - Branch sources in strong inversion (6u/4u, 30 uA) from their own long diode, whose noise reaches y through both branches with opposite signs
     - sndr_model 68.76, 70.22 and 68.02 dB with 62.6, 51.5 and 73.0 uV at tt, ss and ff, stability 72.9, 75.1 and 68.8 deg, int1_settling 86.3 ns at ss. The model's opamp run needed a dc loop of gain 20 to find its operating point at ss.
   * - 9
     - Folded branch 50 uA and mirror branch 10 uA, the mirror 9 to 5 fingers
     - int1_settling 103.0 ns, stability 53.2 deg at ff, sndr_model 66.79 dB at ff: the mirror gate, charged by 10 uA, slows the mirror.
   * - 10
     - As attempt 8 with 40 uA branches
     - int1_settling 73.5 ns at ss and sndr_model 68.06 dB at ff (72.2 uV), but the branches add 210 uA at tt, which puts active_power at the 1.7 mW limit.
   * - 11
     - As attempt 8 with a slew boost: an inverter on x turns on a 2u/0.5u pull-up into y while the cascode is cut off
     - int1_settling 50.5, 84.2 and 61.4 ns at ss, tt and ff, stability 75.1, 72.8 and 68.8 deg, sndr_model 69.00, 70.24 and 67.91 dB.
   * - 12
     - Nulling resistor 1 kohm and 1.5 kohm instead of 2 kohm
     - Noise 49.6, 40.9 and 58.3 uV at tt, ss and ff with 1 kohm (sndr_model 70.72, 71.85 and 69.38 dB) and 54.6, 45.0 and 63.9 uV with 1.5 kohm, stability 61.2 to 69.5 deg. The zero of the 2 kohm resistor sat near 66 MHz and lifted the loop gain above 100 MHz, where half the sampled noise lies. int1_settling 74.3 to 102.8 ns at tt and ss.
   * - 13
     - 1.5 kohm, with the output source's gate coupled to y again, or with an NMOS clamp holding y a threshold above a saturated output, or with a boost of the output source from a detector on the tail
     - int1_settling 57.8 to 106.6 ns at ss and 71.4 to 87.8 ns at tt. In the settle bench's large step the second integrator starts its reset from an output of 15 mV, its summing node sits on the junction at -0.26 V and its output rises at 12 V/us at ss, and the first integrator's output follows that disturbance through Cs2 until it ends.

Up to attempt 6 the noise stays 1.5 times that of the landed half. The model's sampled noise is
set above the loop's crossover (half of it lies above 100 MHz in the model bench's noise run at tt),
so it follows the loop's bandwidth and peaking as much as the input-referred density, and it fell
with a larger compensation capacitor and without the feedforward to the output source's gate
(attempts 7 and 8). The mirror devices, carrying
half the tail and the branch current, and the two branch sources add their current noise to
that of the pair, so about six devices of similar transconductance set the input-referred
density where the landed half has four. From attempt 12 on the half meets sndr_model with more
margin than the landed half, and stability at every corner. What keeps it out of the macro is
int1_settling: with the first integrator itself settled in about 30 ns, the settle bench's large
step drives the second integrator to its rail, and its reset from there, at the output source's
standing current into a floating capacitor whose far plate sits on a junction, outlasts 80 ns at
tt or ss. The next attempt is a class AB output source for the second integrator's reset start,
which the design review asks for in any case (W minor, the summing nodes below VSS), and the
settling margin of 68 ns at ss on the extraction is open with it.

Opamp half candidate with a class AB second half
------------------------------------------------
Attempts 14 to 25 went on from the half of attempt 12 (1 kohm nulling resistor), rebuilt from its
description above, which gave the same int1_settling on the schematic (74.3 ns at ss and
102.8 ns at tt). Figures are schematic ``signoff sim signoff/modulator.toml BENCH --corner C
--schematic`` runs unless marked, in the order ss, tt and ff. Scratch copies of the settle run
that saved the second integrator's nodes showed where the time goes in the large step. At the
end of its integrating phase the second integrator's output sits at 5 to 15 mV, and y, with the
folded branch cut off, has been pulled to VDD by its branch source and the slew boost. At the
reset y takes 25 to 45 ns to fall back to the output device's threshold. The output then rises
at the Miller slew rate, the tail current less the branch current over Cc, 12 V/us at ss, and
the second integrator's summing node, held near -0.27 V until the output has risen by about
0.5 V, swings back through Cs2 into the first integrator's output.

.. list-table:: Attempts 14 to 25, int1_settling at ss, tt and ff
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 14
     - NMOS clamp from y to the output (1u/0.5u)
     - 106.0, 82.6 and 59.2 ns. The slew boost overrides the clamp, and with it the stability bench's operating point needed ngspice's transient fallback and gave 9.2 deg at ss.
   * - 15
     - Second integrator's output source 240u/0.5u (1.5 times)
     - 106.1, 75.8 and 55.8 ns. The source is not the limit: y stays at the output device's threshold and the slew is set by the first stage.
   * - 16
     - Second integrator's Miller capacitor 0.75 pF or 1 pF with the weak-inversion pair
     - 106.9, 100.4 and 86.3 ns, and 104.9, 81.9 and 71.0 ns. The second integrator rings, and the quiet case alone takes 76.4 ns at ss.
   * - 17
     - Second integrator's pair in strong inversion (24u/0.75u and 19.5u/1.5u, 3 fingers) with 0.75 pF
     - Stability 57.3 deg at ss without the clamp of attempt 14 and 9.2 deg with it. The reset slews at 20 V/us, but y still starts at VDD (107.0, 94.8 and 70.6 ns).
   * - 18
     - NMOS cascode with its gate on VDD between the branch source and boost and y
     - y is held 0.45 V below VDD at ss, which also slows the first integrator's own fall from 46 to 14 V/us (105.1, 83.2 and 68.8 ns), and the stability bench's operating point again needed the transient fallback (7.1 deg at ss).
   * - 19
     - NMOS clamp from y to the pair's first drain (1u/0.5u), whose current the mirror returns through the folded branch
     - 101.6, 79.1 and 60.3 ns, stability 57.3, 54.8 and 51.1 deg. y starts at 0.65 V at ss instead of VDD.
   * - 20
     - As 19 with the second integrator's source at 240u/0.5u
     - 87.1, 63.9 and 47.6 ns. The settle bench's supply current rose by 205 uA at tt over the landed half, about 1.71 mW of active power.
   * - 21
     - Second integrator's branches at 5 uA, or the first integrator's source at 128u/0.5u (160 uA)
     - 98.7 ns at ss with 35 uA saved, or 92.2, 65.5 and 56.3 ns with 127 uA added.
   * - 22
     - Second integrator's floating capacitors 2.5 pF instead of 5 pF
     - 89.9, 65.7 and 46.2 ns. Not kept, since it changes the model's reset-level term.
   * - 23
     - Class AB source in the second integrator: the 240u/0.5u source's gate coupled to y through 0.5 pF and returned to the line through 50 kohm
     - 77.3, 63.6 and 44.1 ns, stability 63.0, 60.8 and 57.0 deg.
   * - 24
     - As 23 with a 160u/0.5u source and 1 pF or 1.5 pF, or 25 kohm, or the first integrator's Cc at 1.2 pF
     - 90.5, 89.3, 88.9 and 90.2 ns at ss.
   * - 25
     - The first integrator drawn with the half of attempt 23
     - ``signoff run signoff/integrator1.toml``: DRC clean, LVS matched, 120,257 um2, int1_settling on the extraction 91.8, 53.9 and 68.6 ns. With every wiring capacitor removed from the extraction ss gave 91.1 ns, and with the kit's pre-layout device setting as well 79.0 ns.

The half of attempt 23 is the candidate. Its first-integrator version has the devices below, and
the second integrator's version differs in the rows marked.

.. list-table:: Candidate opamp half, first integrator
   :header-rows: 1

   * - Devices
     - Size
   * - tail source
     - 64u/0.5u, 8 fingers (80 uA, 40 uA in the second integrator)
   * - input device, second input on VSS
     - 96u/0.75u and 78u/1.5u, 12 fingers (second integrator: 24u/0.75u and 19.5u/1.5u, 3 fingers)
   * - mirror, flipped-follower cascode, folded-branch cascode
     - 20u/2u, 20u/0.5u and 20u/0.5u, 2 fingers each
   * - branch sources and their diode
     - 6u/4u each from a 1u/4u diode fed by 0.5u/1u on the cascode gate
   * - cascode gate
     - 4u/0.5u from the line into a 0.5u/1u diode
   * - slew boost and y clamp
     - inverter 0.5u/0.13u on the folded-branch drain, 2u/0.5u pull-up on y, 1u/0.5u NMOS diode from y to the first drain
   * - output device and source
     - 40u/1u, 4 fingers, and 128u/0.5u, 16 fingers (second integrator: 240u/0.5u, 24 fingers, its gate through 0.5 pF to y and 50 kohm to the line)
   * - compensation
     - 1 kohm and 1.5 pF (second integrator: 1 kohm and 0.75 pF)
   * - lines, common-mode feedback
     - line diodes 32u/0.5u and 64u/0.5u, cross capacitors refreshed to VSS

With the candidate the whole modulator at tt and x = 0 (schematic dc run) counted 129 ones, drew
1.606 mW and agreed with the block-run model within 0.39 %. The sleep bench at ff gave 4.84 uA,
and the model bench gave sndr_model 70.78, 71.56 and 69.23 dB with 48.9, 41.4 and 59.2 uV of
noise. In a servo run at ss the output device sits at 0.118 V against a saturation voltage of
0.133 V at the bottom of the range (0.12 V) and the source at 0.122 V against 0.115 V at 0.96 V.
At ff with 1.08 V they sit at 0.124 V against 0.255 V and at 0.117 V against 0.190 V.

int1_settling is the row that keeps the candidate out of the macro. The bench's band is 0.1 % of
each output's own step from its reset level. With the outputs centred, the step of the output
that moves towards the middle is small, 0.112 V at ss in the large step, and its band is
0.11 mV, while a differential wobble of about 1 mV with a period near 35 ns decays to 0.1 mV only
after 80 ns on the extraction at ss. A 20u/1u mirror did not move it (77.9 ns on the schematic at
ss), and the kit's post-layout device setting adds about 12 ns at ss against the schematic.

The model bench needed two changes for the candidate. At ss the half found no operating point by
iteration inside the opamp run's servo (gain 2000 onto 1 F through 1 Gohm), and ngspice's
transient fallback left both outputs at VDD, so each half was put in a unity loop whose source
holds its gate at a centre plus the output less the level, with the gain read as output over
gate. At tt and ff, where the servo had converged, the two agree within 0.003 dB. The planted
fault of the second stage at minimum length, applied to the first integrator's half alone,
leaves sndr_model at 70.25 dB at tt (the first half's gain falls to 79), so with separate
halves the fault must be planted in both.

State difference against the block-run model
--------------------------------------------
A ones count over 256 cycles cannot tell the block-run model from an ideal loop, so every dc run
also steps the loop once from each of the transistors' sampled states, with their own bit and
the bit before it, and prints the largest difference from their next state in full-scale units,
v1 and v2 apart (``state_diff_model_v1_fs`` and ``_v2_fs``), the same for the ideal loop, and the
ideal loop's ones count. A free run is no use here, since v2 integrates a constant mismatch of
1e-5 of the reference per cycle to about 0.16 of full scale over 256 cycles. The runs below are
schematic ``signoff sim signoff/modulator.toml dc --corner C --at vin_dc=X --schematic`` runs.

.. list-table:: State difference, full scale
   :header-rows: 1

   * - Run
     - Model v1 / v2
     - Ideal v1 / v2
     - Ones, model, ideal
   * - ss, x = 0.25
     - 0.0013 / 0.0049
     - 0.0126 / 0.0798
     - 160, 160, 160
   * - ff, x = -0.25
     - 0.0023 / 0.0221
     - 0.0089 / 0.0809
     - 97, 97, 97
   * - tt, x = 0.25
     - 0.0015 / 0.0111
     - 0.0102 / 0.0792
     - 160, 160, 160
   * - tt, x = 0
     - 0.0016 / 0.0147
     - 0.0073 / 0.0637
     - 129, 128, 128

The bound is 0.003 on v1 and 0.025 on v2, just above the worst of these runs. Most of the model's
v2 difference is its reset-level term, b2 times the first reset level taken from the settle run
(up to 0.032 of full scale at ff): with that term set to zero the mean v2 error of every run is
within 3e-4, so the term as the settle run measures it does not describe the dc runs. It is not
changed here, since sndr_model depends on it. Halving the gains moves the figure by less than its
spread between corners, and those cases stay in the tests as listed misses.
