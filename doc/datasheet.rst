rodeo-wake datasheet
====================

Description
-----------

rodeo-wake is a second-order single-bit delta-sigma modulator hard macro for IHP SG13G2 at
1.2 V. It converts a 1.0 Vpp differential input, clocked at 5.12 MHz with 128 times
oversampling for a 20 kHz band, into a bitstream on DOUT. It is made for the vibration and
acoustic channel of an industrial condition-monitoring chip that sleeps between bursts, so it
powers down on EN low and is ready 64 clock cycles after EN is sampled high.

At 1.08 V, slow and cold, an SG13G2 switch of either type does not conduct at mid-rail.
Both integrators are therefore reset-opamp integrators. Each is a pseudodifferential pair of
two-stage opamp halves, whose reset loop holds a switched-capacitor floating source that parks
the output near VDD. No switch in the loop closes on a mid-rail node. The loop coefficients
are a1 = b1 = 0.25 and a2 = b2 = 0.5, with the feedback bits held in transistor flip-flops
half a cycle apart.

Block diagram
-------------

::

         Rin      Cs1               Ci1          Cs2               Ci2
  INP --/\/\--+----||--+--(s1)--sw---||--+  +-----||--+--(s2)--sw---||--+
              |        |                 |  |         |                 |
    VREFP --sw+ DAC1   +--[A1 half]------+--+  DAC2 -||+--[A2 half]------+-- Rc --> comparator
    VREFN --sw+         reset network 1        (Cdac2)  reset network 2              | done
                                                                                     v
  CLK ---------------------------------------------------------------------> phase generator
                                                                              p1 p2 latch
  comparator --> FF1 (end of p1) --> DOUT, DAC2 latch (open in p2) --> DAC2
                  +--> FF2 (start of p1) --> DAC1
  EN, RST_N --> sequencer --> bias_en, hold, clk_en, READY --> bias, phases, integrators

One side of each integrator is shown, and the other side mirrors it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - Differential input, 0.55 V common mode, 0.25 V peak per side at full scale (x = 1)
   * - VREFP, VREFN
     - input
     - References of 0.80 V and 0.30 V from the bench, decoupled inside the macro
   * - CLK
     - input
     - 5.12 MHz, 50 % duty cycle
   * - EN
     - input
     - High to wake, low to sleep
   * - RST_N
     - input
     - Asynchronous reset of the sequencer, active low. It must be held low from power-up until VDD is within its range (1.08 to 1.32 V)
   * - DOUT
     - output
     - Bitstream, valid while READY is high, changes at the end of each p1
   * - READY
     - output
     - High from the 66th CLK rise after the EN edge, never high while EN is low
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, -40 to 85 C

Electrical characteristics
--------------------------

The limits are those of the specification. "Sign-off run" means ``signoff run
signoff/modulator.toml`` of these sources as ``make test`` runs it, in which the first
integrator is simulated as extracted from its drawn layout and every other block as
schematic with estimated wire loads. The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C,
wcs passives) and ff (1.32 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Characteristic
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Model SNDR, -6 dBFS, 20 kHz (sndr_model)
     - 68 dB min
     - 69.5 dB
     - 70.8 dB
     - 68.7 dB
     - model
   * - DC ones-density error, x = 0, +-0.25 (dc_density)
     - 2 % FS max
     - 0.75 %
     - 0.75 %
     - 0.75 %
     - schematic, extracted first integrator
   * - First integrator settling to 0.1 % (int1_settling)
     - 80 ns max
     - 59.2 ns
     - 77.9 ns
     - 69.0 ns
     - extracted
   * - Comparator resolution, 1 mV (comparator_resolve)
     - 20 ns max
     - 3.65 ns
     - 5.69 ns
     - 3.11 ns
     - schematic
   * - Active supply power (active_power)
     - 1.7 mW max, tt
     - 1.46 mW
     - 0.84 mW
     - 2.46 mW
     - schematic, extracted first integrator
   * - Sleep supply current, CLK running (sleep_current)
     - 10 uA max, ff
     -
     -
     - 4.34 uA
     - schematic, routed sequencer netlist
   * - Wake time (wake_time)
     - 10 us max
     - 1.95 us
     - 2.14 us
     - 2.14 us
     - schematic, extracted first integrator
   * - DC transfer error, x = +-0.125, +-0.375 (dc_transfer_tt)
     - 2 % FS max, tt
     - 0.72 %
     -
     -
     - schematic, extracted first integrator
   * - Model against transistors, x = 0, +-0.25 (model_agreement)
     - 1 % FS max
     - 0 %
     - 0.39 %
     - 0.39 %
     - block-run model and transistors
   * - DC error with mismatch, 8 seeds, x = 0 (dc_density_mismatch)
     - 2 % FS max, tt
     - 0.75 %
     -
     -
     - schematic, extracted first integrator
   * - Least phase margin, 8 loops (stability)
     - 45 deg min
     - 68.0 deg
     - 71.1 deg
     - 64.2 deg
     - schematic
   * - Bias start-up (bias_startup)
     - 5 us max
     - 0.80 us
     - 1.12 us
     - 0.77 us
     - schematic
   * - Sequencer bench failures and unknown outputs (logic_bench, logic_reset)
     - 0
     - 0, 0
     -
     -
     - RTL and gate netlist
   * - Sequencer routing violations, setup and hold slack (flow rows)
     - 0, 0 ns min, 0 ns min
     - 0, 58.12 ns, 0.12 ns
     -
     -
     - OpenROAD flow, slow and fast libraries
   * - Model SNDR (sndr_model_stretch, stretch)
     - 74 dB min
     - 69.5 dB
     - 70.8 dB
     - 68.7 dB
     - model, missed
   * - In-band input noise (noise_stretch, stretch)
     - 35 uV max
     - 56.4 uV
     - 47.2 uV
     - 65.3 uV
     - model, .noise estimate, missed
   * - Comparator offset, 30 samples (comparator_offset, stretch)
     - not bound
     - -39.0 to +37.1 mV, 3 sigma
     -
     -
     - schematic
   * - First integrator area (int1_area, stretch)
     - not bound
     - 118,312 um2
     -
     -
     - layout

Every figure is from the sign-off run of a clean-clone ``.ci/run`` of these sources except the
flow rows, which the same run takes from ``make flow``. The eight mismatch samples gave 127 to
130 ones at x = 0, and the ff active power is at 1.32 V, where the row does not apply.

Each dc figure is the worst over the inputs of its row. The ones counted over the 256 cycles
after READY at tt are 82, 98, 113, 128, 144, 160 and 175 for x = -0.375, -0.25, -0.125, 0,
0.125, 0.25 and 0.375, where the ideal counts are 80, 96, 112, 128, 144, 160 and 176. The
benches apply the input through 1 kohm per side and print the input measured at the pins,
-0.1247 V differential at x = -0.25 (tt).

.. image:: dc_transfer.png

The filled markers are the transistor runs and the open ones the model of sndr_model, with its
parameters from the block runs that each dc run makes at its corner, run from the state at
READY at the input measured at the pins (model agreement).

Model
~~~~~

The loop model (``model/``, described in ``doc/model.rst``) runs the architecture's difference
equations one cycle at a time, with every departure from the ideal loop taken from block runs
at the same corner: the opamp halves' open-loop gain and .noise, the first integrator's
settling error at the end of the shortest p2 and its Rin divider, the comparator offset, the
reset levels and the capacitor values of the netlist. ngspice has no periodic noise analysis,
so the opamp noise is an estimate from .noise, sampled twice a cycle through the integrator's
closed loop. The model bench runs these blocks and then a -6 dBFS sine over 2^16 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model parameter (model bench, sign-off run)
     - tt
     - ss
     - ff
   * - Least open-loop gain, first and second integrator halves, over each integrator's output common mode and 0.3 V either side
     - 275, 394
     - 301, 411
     - 259, 402
   * - Output common mode, first and second integrator (settle run)
     - 0.524 V, 0.528 V
     - 0.461 V, 0.453 V
     - 0.606 V, 0.626 V
   * - Rin divider, share of the step left on Cs1
     - 0.0214
     - 0.0309
     - 0.0182
   * - Shortest p2 with a decided 1 mV bit
     - 88.7 ns
     - 83.2 ns
     - 91.1 ns
   * - In-band input noise (estimate)
     - 56.4 uV
     - 47.2 uV
     - 65.3 uV
   * - SNDR at -6 dBFS
     - 69.5 dB
     - 70.8 dB
     - 68.7 dB

.. image:: spectrum.png

The spectrum above is the model's output at -6 dBFS at the corner with the lowest SNDR, from
the parameters of that corner's model bench run. The in-band floor is set by the opamp noise
of the first integrator, which the common-mode capacitors on each summing node weigh three
times at the end of p2.

Operation
---------

Integrators
~~~~~~~~~~~

Each integrator has two phases. In p1 the first integrator is in reset: its opamp halves hold
their outputs at the reset level through the floating capacitor, while Cs1 samples the input
through Rin. In p2 a DAC1 switch puts the left plate of Cs1 on VREFP or VREFN, and the first
integrator integrates Cs1 (Vin - Vref) onto Ci1. The input and DAC1 share Cs1, so b1 equals a1
exactly. Cs2 stays tied between the first integrator's output and the second integrator's
summing node, so the second integrator integrates in p1, while the first resets, and resets
in p2. Every Ci switch sits on a summing node, which is held about 0.1 V above VSS, so NMOS
switches conduct at every corner. The common-mode feedback is capacitive and outside the
opamps, and its reference charge is refreshed with the floating sources. The second input of
each opamp half sits at an I x R reference near 0.1 V, and the two halves of an integrator
share it, so its noise and the kicks of their tails are common mode.

.. image:: settle.png

The settling waveform above is the extracted first integrator in the settle bench at tt
(``signoff run signoff/integrator1.toml``), stepped by the input from its reset level, with
the second integrator as load. The figure is the last time either side leaves 0.1 % of its
step, 59.2 ns at tt against 80 ns. Each side's final value is its level 1 ns before the end
of the settle bench's p2, which is stretched to 110 ns. At ff and 85 C both sides keep
drifting together after that, so a final value taken later gives a longer figure for each
side.

Phases
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Interval
     - First integrator
     - Second integrator
     - Comparator and flip-flops
   * - p1, from CLK rise plus a gap to the comparator's done plus 2 to 7 ns, at the latest at the time-out, CLK fall plus 15 to 41 ns
     - reset, Cs1 samples the input
     - integrates Cs2 and DAC2, whose latch holds the bit of the previous p1
     - FF2 takes FF1 at the start of p1, the latch fires at CLK fall, FF1 takes the new bit at the end of p1
   * - p2, from the end of p1 plus a gap to CLK rise
     - integrates Cs1 (Vin - Vref) with the bit in FF2
     - reset, Cs2 follows the first integrator's output
     - comparator in reset, DAC2 latch open to FF1

The end of p1 is self-timed by the comparator, so p2 is as long as the decision allows. In
the phases bench (``signoff sim signoff/modulator.toml phases``, schematic), p1 ends at the
latest 24.4, 40.4 and 15.3 ns after CLK fall, at the time-out, and the shortest p2 is 71.2,
53.4 and 81.1 ns at tt, ss and ff, with the phase generator and the comparator fed from the
macro's bias block at the corner. The time-out is timed by a ramp on the bias block's current,
so it comes latest at ss, where that current is lowest. p1 ends 3.6, 6.4 and 2.4 ns after the
comparator's done. In conversion the comparator decides within a few nanoseconds of the CLK fall,
and cycles with a decided bit leave a p2 of at least 88.5, 83.1 and 90.9 ns (``p2_decided_min_ns``
of the same runs). The bound of 62 ns on p2 holds for these decided cycles only. A time-out cycle,
which takes a hold cycle or an input far below a microvolt, leaves the 53.5 ns of ss
(``p2_timeout_ns``), less than the first integrator needs to settle, so such a cycle leaves the
first integrator unsettled.

Sequencer
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 48

   * - State
     - bias_en
     - clk_en
     - hold
     - READY
     - Leaves on
   * - SLEEP
     - 0
     - 0
     - 1
     - 0
     - EN high after two synchroniser flops
   * - WAKE
     - 1
     - 1
     - 1
     - 0
     - the 64th gated clock edge after EN was synchronised, or EN low
   * - RUN
     - 1
     - 1
     - 0
     - 1
     - EN low

RST_N low or EN low clears the state and the synchroniser at once, and the release is
synchronised. The state register is clocked through the kit's clock gate (sg13g2_lgcp_1),
which is enabled by the synchronised EN until RUN, so no clock reaches the counter in SLEEP
or in RUN. RUN is decoded from the run flag and the wake flag together, so that no state of
the flops holds READY high while the bias is off.

RST_N must be held low from power-up until VDD is within its range (1.08 to 1.32 V), because
the flops power up in an arbitrary state, from which READY can rise fewer than 66 CLK rises
after EN.

The sequencer is synthesised and routed by the kit's stock OpenROAD flow (``make flow``,
``flow/run.sh``) into a block of 95.04 um by 98.28 um with a core of 59.52 um by 60.48 um.
It holds 10 flip-flops, the clock gate, 10 other logic cells, 39 clock buffers and 9 port and
repair buffers, 1029 um2 in all. The flow times the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries in one session with derates of 5 % early and late, and the constraints put a
clock on the gate's output and one on each ripple register (``flow/sequencer.sdc``). The kit's
DRC deck runs without its global density rules, which apply to the finished chip after fill,
and the flow's own lvs target is not run because it fails as installed. The transistor
netlist that the sleep bench simulates, ``circuits/sequencer_routed.spice``, is the flow's final
routed netlist converted to the kit's cell subcircuits (``make routed``), 69 cells and 576
transistors with the clock tree and hold buffers. The synthesised view, ``circuits/sequencer.spice``
(``make synth``, 380 transistors), is kept for comparison, and the dc and wake benches take the
RTL itself in co-simulation behind kit cells.

Sleep and wake
--------------

EN low turns the bias off, forces p1 high and p2 and the comparator's latch low at once, and
holds both integrators in reset. The supply current in sleep at ff, 1.32 V and 85 C is
4.34 uA with CLK running at the pin and 3.00 uA with CLK held low (sleep bench in the sign-off
run, schematic with the routed sequencer), against 10 uA. The synthesised sequencer gave 3.44 uA on the same
deck.

After EN rises, the bias starts, the phases run and the integrators stay in reset under hold,
so the floating sources are refreshed while the reset levels settle. The wake figure is the
time after EN from which the bias currents and the reset levels stay within 1 % of their final
values. A bias current's final value is its mean over the last 2 us of a window that runs
past 20 us after EN. A reset level is sampled 1 ns before the end of each reset phase under
hold, and its final value is the mean of its last eight samples before READY, because in
conversion it carries the input charge. It is 1.95, 2.14 and 2.14 us at tt, ss and ff (wake bench, sign-off run, extracted
first integrator), the worst of two runs that start with the floating capacitors empty and
full, against 10 us. READY rises 13.2 us after EN, on the 66th CLK rise.

.. image:: wake.png

The wake waveform above is the run from empty floating capacitors at tt. The outputs swing
between the reset level and the integrating level on every cycle of hold, because the phases
keep running, and the integration starts when READY rises.

Decimator
---------

The decimator turns the macro's bitstream into 24-bit PCM words. It is a sinc-cubed filter in
Hogenauer form, with three integrators at the 5.12 MHz bit rate and three combs at the word
rate, and it decimates by R = 32, 64 or 128. A DC input x reads as x * 2^22 at every rate,
because the filter's gain R^3 is a power of two and is taken out by a shift. It sits after the
macro on the chip and is clocked by the macro's CLK.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - The macro's CLK, 5.12 MHz
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low, released on clk
   * - ready
     - input
     - 1
     - The macro's READY. Low clears the filter
   * - dout
     - input
     - 1
     - The macro's DOUT. 1 counts as +1 and 0 as -1
   * - rate
     - input
     - 2
     - 0, 1 and 2 select R = 32, 64 and 128, and 3 behaves as 2
   * - pcm
     - output
     - 24
     - Two's complement word, x * 2^22 for a DC input x
   * - valid
     - output
     - 1
     - High for one CLK cycle with each new word

Operation
~~~~~~~~~

DOUT and READY are taken at each CLK rise. Bit 1 is the one taken at the first rise at which
READY is high, and word k is the filter's output after bit kR. pcm and valid change at the
rise that takes bit kR. Word 3 is the first word delivered, because it is the first whose
window of 3R - 2 bits lies wholly after READY. Words 1 and 2 never reach pcm.

The filter's clock passes a clock gate. READY opens it, and it stays open for the one rise
after READY is taken low, which clears the filter. While READY is low, valid is low, pcm holds
its last word and the filter's clock is stopped. A change of rate taken while READY is high
starts a new run, with that rise's bit as bit 1 at the new rate, so valid stays low until word
3 at the new rate. A change between 2 and 3 is not a change of rate. rst_n clears the filter,
pcm and valid at once.

The integrators count ones, so that a word of the combs lies in [0, R^3], and their 22 bits
(1 + 3 log2 128) hold it without folding full scale onto its negative end. The output is that
word shifted left by 23 - 3 log2 R, less 2^22.

Characteristics
~~~~~~~~~~~~~~~

The response, the SNDR and the time to the first word are from the decimator's model
(``make decimator-plot``), with the ideal loop model and its noise off. The SNDR is that of a
-6 dBFS sine at 4.77 kHz over 2^16 bits. The time to the first word counts READY on the 66th
CLK rise after EN and word 3 on the 3R-th rise after it, as the RTL testbench measures (96,
192 and 384 rises), with EN just after a rise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - R = 32
     - R = 64
     - R = 128
   * - Output rate
     - 160 kS/s
     - 80 kS/s
     - 40 kS/s
   * - Passband droop at 20 kHz
     - -0.67 dB
     - -2.74 dB
     - -11.77 dB
   * - Rejection of the first alias band (least over fs/R +- 20 kHz)
     - 51.3 dB
     - 31.4 dB
     - 11.8 dB
   * - EN to the first word
     - 31.64 us
     - 50.39 us
     - 87.89 us
   * - In-band SNDR at the decimated output
     - 79.5 dB
     - 77.5 dB
     - 73.4 dB
   * - In-band SNDR of the same bitstream through an ideal 20 kHz filter
     - 80.0 dB
     - 80.0 dB
     - 80.0 dB

At R = 128 the first alias band starts at the passband's edge, so its rejection there equals
the droop, and the noise that folds from 20 to 60 kHz costs 6.6 dB of SNDR. R = 32 costs
0.5 dB and leaves the droop under 0.7 dB.

.. figure:: decimator_spectrum.png

   Spectrum of the decimated -6 dBFS sine at R = 32, 160 kS/s, from the loop model's
   bitstream through the decimator's model, Hann window over 2048 words. The dashed line is
   the 20 kHz band edge.

Layout
------

.. image:: integrator1.png

The first integrator is drawn by ``layout/integrator1.py`` with the kit's PCells. Its
capacitor array in the middle holds Cs1, Ci1, the floating and the common-mode capacitors of
both sides as 46 cap_cmim units of 1 pF in common-centroid order inside a ring of dummies, and
the two sides are drawn mirrored about its axis. The sign-off run of its own configuration
(``signoff run signoff/integrator1.toml``) finds no DRC error and an LVS match, and reports a
bounding box of 424 um by 279 um (int1_area 118,312 um2, not bound). The extraction
(``signoff extract signoff/integrator1.toml integrator1``) holds 145 MOS instances, one for
each drawn finger, and puts 113.5 fF of wiring on each summing node, 70 fF of it to ground,
and 228 fF on each opamp output. The other blocks are
not drawn yet.

Unmet and not built
-------------------

Every binding row of the specification is met in the sign-off run. The list of what is not
met or not built, ``signoff/pending``, holds no row of the specification. Its items are:

- The CPU time of the whole-modulator runs. Clean-clone ``.ci/run`` runs took 415 to 440 CPU-minutes
  against the 200 that a 2-core machine allows within CI's two hours, and a dc run 17.3 to 19.0
  CPU-minutes against the 4 of the plan (design notes, CPU of the whole-modulator runs).
- The plan's sine test on transistors at typical (8192 cycles) is not built, because at the
  present cost it would take about 10 CPU-hours.
- The opamp half as the specification names it, with a low-voltage mirror input and a folded
  output branch, is not built (design review, W2).
- At x = +-0.75 the integrators' outputs leave the plan's levels: at ss they fall to 0.12 V,
  below the 0.15 V floor, and at ff with 1.08 V the second integrator's output rises to 64 mV
  below VDD at the start of its reset (``make wide-dc``, transistors with the extracted first
  integrator; design review, W3). The counts there
  are 36 and 222 at ss and 37 and 220 at ff with 1.08 V, where the ideal is 32 and 224.

The two stretch rows of the model are missed. The in-band input noise is 47 to 65 uV against
35 uV, and the model SNDR 68.7 to 70.8 dB against 74 dB. What is left of the noise comes from
the input pair and the mirror of the first integrator's opamp halves, weighed three times by
the common-mode capacitors on each summing node. Only the first integrator is drawn.

Plots
-----

The plots are made by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the run
folders of a sign-off run under ``build/signoff``, which ``make test`` leaves, and the layout
picture by ``scripts/layout_png.py`` (``make layout-png``).
