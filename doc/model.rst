Loop model
==========

The model in ``model/`` runs the difference equations of the architecture's loop, one step per
clock cycle, with the states in units of the 0.5 V differential reference. Every departure from
the ideal loop is a field of ``loop.Parameters``, and the model bench fills each field from a
block run at the corner. Each block run takes its bias currents from the macro's bias block at
the same corner, through the same mirrors and lines as in the macro. The model serves the long records that the transistors cannot run in
CI (the 2^16-cycle sine of sndr_model) and the DC comparison of model_agreement.

Equations
---------

At step n the bit is taken from v2 before either state is updated:

.. code-block:: text

   y[n]    = +1 if v2[n] >= t else -1
   v1[n+1] = p1 v1[n] + g1 (1 - k) (b1 x[n] - a1 y[n]) + o1 + e1[n]
   v2[n+1] = p2 v2[n] + g2 (b2 v1[n] - a2 y[n]) + c (x[n] - y[n-1]) - b2 r1 + o2 + e2[n]

The states map onto the circuit as follows. v2[n] is the second integrator's differential
output at the CLK fall of cycle n, where the comparator latches, and v1[n] is the first
integrator's output at the end of the p2 of the same cycle, which integrates with the bit of
cycle n-1 held in FF2. The term c (x - y[n-1]) is the charge that Cs1 takes in p1 and leaves on
Cf1, which moves the first reset level and reaches v2 through Cs2. Its bit is the one that
DAC1 held in the preceding p2.

A switched-capacitor integrator whose opamp has a dc gain A, with Csum on its summing node
besides Ci, has the pole and gain

.. code-block:: text

   p = 1 / (1 + Csum / (A Ci))
   g = p / (1 + 1 / A)

The first integrator's output starts each p2 at its reset level, which is common to both sides,
so a relative settling error e at the end of p2 falls on the whole differential state. Only the
part (1 - beta) e of it stays on Ci, where beta = Ci / (Ci + Csum), and it scales both p1 and g1.

Parameters
----------

The model bench (``benches/model_bench.py``, bench ``model``) writes five decks into its run
folder, each including the corner's header and netlist from signoff, and runs them one after the
other (``benches/block_runs.py``): the comparator offset, the phases, the settle run, then the
opamp and noise runs at the output common modes that the settle run gives. Capacitor values
are the sizes in ``circuits/integrator1.spice`` and
``circuits/integrator2.spice`` times the value of one 1 pF cap_cmim unit measured at the corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run and figure
   * - a1, b1
     - Cs1 / Ci1
     - capacitor sizes, ``cap_unit_f`` of the opamp run
   * - b2, a2
     - Cs2 / Ci2 and 2 Cdac2 / Ci2
     - capacitor sizes
   * - k
     - Rin divider, the share of (Vin - Vref) left on the Cs1 plate at the end of p2
     - settle run, ``rin_divider``
   * - A1, A2 (in p1, g1, p2, g2)
     - least open-loop dc gain of each opamp half over its integrator's output common mode and
       0.3 V either side of it
     - settle run, ``out_cm1_v``, ``out_cm2_v``, then opamp run, ``a1_gain_db``, ``a2_gain_db``
   * - Csum / Ci
     - Cs1 and both common-mode capacitors over Ci1; Cs2, Cdac2, Cdc and both common-mode
       capacitors over Ci2
     - capacitor sizes
   * - e
     - first integrator's settling error at the end of the shortest p2, its magnitude taken as
       charge lost
     - phases run, ``p2_width_ns``, then settle run, ``settling_error``
   * - c
     - b2 Cs1 / Cf1
     - capacitor sizes
   * - r1
     - differential reset level of the first integrator over the reference
     - settle run, ``reset_level_p``, ``reset_level_n``
   * - t
     - comparator offset over the reference
     - ``benches/comparator_offset.sp``, ``offset_mv``
   * - e1, e2
     - white noise of each update, with a fixed seed
     - kT/C of the capacitors and the opamp noise below

The opamp run places each half's output at the level under test through a 1 Gohm and 1 F loop,
loaded by 1.5 pF (first integrator) or 1 pF (second), and writes the complex open-loop gain
from 100 Hz to 10 GHz. The settle run is the first integrator under the second as load, walked
to a state of 0.52 V differential and then replayed with a 110 ns p2. Its output at the p2 width
of the phases run (the phase generator with the comparator deciding 1 mV) gives e, and its last
nanosecond gives the settled value. The phases run takes a decided bit, not the time-out case.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate. The noise run is the opamp
run's circuit with the sparse solver, since KLU breaks ``.noise``, but with both halves of each
integrator joined at their reference as in the circuit, and the noise taken across the two
outputs. The reference's noise is then common mode and drops out. The pair's input-referred
density over root 2 is written as that of one side. The rppd resistors do make noise there (their thermal noise appears
in ngspice's per-device summary of the same circuit). The summing node follows that noise through the closed loop
A beta / (1 + A beta) with the opamp's own gain, and the state keeps it twice a cycle. At the
end of p1 it is sampled through Cs1 (beta = Cf1 / (Cf1 + Cs1)), and half a period later, at the
end of p2, through Cs1 and the common-mode capacitors (beta = Ci1 / (Ci1 + Csum1)). The two
samples are subtracted, so the opamp's 1/f noise cancels below the clock. Referred to the input,
per side and per cycle, the variance is

.. code-block:: text

   integral of S(f) |(Csum1 / Cs1) H2(f) - H1(f) exp(-j pi f / fs)|^2 df

The sampled kT/C of the first update is 2 kT / Cs1 for Cs1 in p1 and p2, and kT Ccm / Cs1^2 for
each of the two common-mode capacitors refreshed each cycle. The two sides add. The second
update takes kT/C of Cs2, Cdac2 and Cdc in both phases, of its common-mode capacitors, of Cf1
through the reset level, and the second opamp by the same integral, all at its output. This noise
is shaped by the first integrator and appears in the SNDR only. ``noise_uvrms`` is the first
update's white noise referred to the input, 1/128 of it in band. The opamps' gate capacitance on
the summing node is left out of Csum.

Figures
-------

``sndr_db`` is the in-band SNDR of a -6 dBFS sine over 2^16 cycles, at a prime bin near a quarter
of the 20 kHz band, with a Hann window and seed 1. The ideal loop gives 80.0 dB. The figures
below come from the model with its parameters from schematic block runs (the first integrator
extracted), in the sign-off run ``signoff run signoff/modulator.toml`` of a clean-clone
``.ci/run`` of these sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - sndr_db (sndr_model, at least 68 dB)
     - 69.53
     - 70.77
     - 68.81
   * - noise_uvrms (noise_stretch, at most 35 uV)
     - 56.4
     - 47.2
     - 65.3
   * - output common mode of the first and second integrator (settle run)
     - 0.524 V, 0.528 V
     - 0.461 V, 0.453 V
     - 0.606 V, 0.626 V
   * - A1, least over its common mode and 0.3 V either side
     - 275 (48.8 dB)
     - 301 (49.6 dB)
     - 259 (48.3 dB)
   * - A2, least over its common mode and 0.3 V either side
     - 394 (51.9 dB)
     - 411 (52.3 dB)
     - 402 (52.1 dB)
   * - one 1 pF cap_cmim unit
     - 1.003 pF
     - 1.102 pF
     - 0.903 pF
   * - Rin divider k
     - 0.0214
     - 0.0309
     - 0.0182
   * - shortest decided p2
     - 88.7 ns
     - 83.2 ns
     - 91.1 ns
   * - settling error e at its end
     - 4.2e-6
     - 6.8e-5
     - 4.8e-6
   * - Cf term c
     - 0.0628
     - 0.0628
     - 0.0628
   * - first reset level r1
     - -0.0049
     - -0.0044
     - -0.0170
   * - comparator offset t
     - 3.7e-5
     - 3.7e-5
     - -3.7e-5

The opamp noise dominates, and the common-mode capacitors triple its weight at the end of p2.
With each half's own reference the opamps left about 68 uV in band at tt, against the 15 uV
that the plan's budget assumed, and sndr_model was missed at ff (67.5 dB). With the two halves
of each integrator joined at their reference, the reference's noise is common mode, and the
figures above meet sndr_model at every corner, by 0.81 dB at ff, where the bias block's larger
current lowers the first opamp's gain to 259. At every corner each opamp's least gain lies at
the bottom of its range, 0.22, 0.16 and 0.31 V for the first at tt, ss and ff. With the gain
taken at fixed levels of 0.3, 0.55 and 0.8 V instead, A1 was 362, 424 and 250 and the model
gave 69.90, 70.86 and 68.65 dB. noise_stretch and sndr_model_stretch are missed at every
corner.

Model agreement
---------------

model_agreement compares the transistors with the model of sndr_model. The dc bench
(``benches/dc_bench.py``) runs the whole modulator in the background and, beside it, the block
runs of the model bench at the same corner (comparator offset, phases, settle and opamp, with
the same header and netlist), and ``benches/dc_post.py`` then runs the model from those
parameters with noise off. Nothing is taken from the whole-modulator run but the input, which
is the differential voltage at the macro's pins averaged over the converted cycles (``vin_x``).
The source's 1 kohm per side is in both the dc deck and the settle run, so the part of the
divider k that comes from it is counted once in the pins' average and once in k, about 0.25 %
of x, which moves the count by less than a tenth of one.

The model starts where the dc run starts at READY. Under hold both integrators sit at their
reset levels (v1 = r1, v2 = 0) and the latch holds bit 0. Hold ends at the CLK rise of the cycle
in which READY rises, so that cycle's updates still take the held bit (y = -1):

.. code-block:: text

   v1[0] = p1 r1 + g1 (1 - k) (b1 x + a1) + o1
   v2[0] = g2 (b2 r1 + a2) - b2 r1 + c (x + 1) + o2

and its decision is the first of the 256 bits counted. ``model_diff_pct`` is
``100 |d_model - d_transistor|`` over those 256 cycles.

The bench also fits the two updates to the run's own states by least squares, as a diagnostic
of the realised coefficients (``fit_a1``, ``fit_a2``, ``fit_b2``, ``fit_cf_term`` and the
offsets) and prints the fitted loop's own difference as ``fit_diff_pct``. ``model/agreement.py``
samples v1 at the end of each p2 and v2 at each CLK fall for the cycle in which READY rises and
the 256 that follow. The input gain is taken equal to a1 because Cs1 serves both, and with one
DC input the input term and the offset cannot be told apart, so the applied input only splits
each constant into b1 x and an offset. At x = 0.25 in the sign-off run the fit gives
a1 = 0.242 to 0.245, a2 = 0.497 to 0.499, b2 = 0.487 to 0.489 and c = 0.0627 to 0.0631 over
tt, ss and ff, where the capacitor sizes give 0.25, 0.5, 0.503 and 0.0628, and a1 less the
divider k gives 0.242 to 0.245.

In the sign-off run the block-run model gave the transistors' count in 14 of the 21 dc runs and
one count more or less (0.39 %) in the other seven: x = -0.25 at tt, ss and ff, x = 0.25 at ff and
the fourth, fifth and eighth mismatch samples at tt, against the 1 % of model_agreement. The
fitted loop gave the count in 19 of the 21. The block runs add 0.6 CPU-minutes to each dc run.

The count moves little with the block-run parameters, since the loop shapes its own errors. On
the ff block runs of ``tests/cases/model_ff``, halving both opamp gains moves the count by one
at x = -0.25, 0 and +0.25, and doubling a comparator offset of 15 mV (about one sigma of the
offset runs) moves it by one at x = 0. The tests hold the model to both.

A test case made by the model itself (``tests/cases/dc_model``, written by
``tests/cases/make_dc_model_case.py``), with the ff block runs taken as its own, holds the
post-processing to a known answer.

Planted fault
-------------

``tests/faults/second_stage_min_length.patch`` draws both transistors of the opamp half's second
stage at 0.13 um instead of 1 um. Under it the model bench gave 51.5 dB at tt, 59.4 dB at ss and
-15.5 dB at ff, where the first opamp half has less than unity gain at one output level. These
runs were made on a patched copy of the project outside the repository.
