Crossings
=========

Each block's shortest bench was run once by ``make crossings`` at corners that combine
the ends of the specification's ranges in ways the sign-off corners do not, on the
schematic but for the first integrator, which is its extraction. The table is generated
from those runs' logs by scripts/crossings.py.

* ``ss_cold_high``: slow MOS, -40 C, 1.32 V, typical passives
* ``ff_hot_low``: fast MOS, 85 C, 1.08 V, typical passives
* ``ss_bcs``: slow MOS, -40 C, 1.08 V, bcs passives
* ``ff_wcs``: fast MOS, 85 C, 1.32 V, wcs passives

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Row
   * - settle
     - ss_cold_high
     - settle_ns = 48.5076
     - met, settle_ns 48.5076 against 80
   * - settle
     - ff_hot_low
     - settle_ns = 65.5281
     - met, settle_ns 65.5281 against 80
   * - settle
     - ss_bcs
     - settle_ns = 48.3664
     - met, settle_ns 48.3664 against 80
   * - settle
     - ff_wcs
     - settle_ns = 69.8201
     - met, settle_ns 69.8201 against 80
   * - stability
     - ss_cold_high
     - phase_margin_deg = 72.4806
     - met, phase_margin_deg 72.4806 against 45
   * - stability
     - ff_hot_low
     - phase_margin_deg = 64.6836
     - met, phase_margin_deg 64.6836 against 45
   * - stability
     - ss_bcs
     - phase_margin_deg = 68.9835
     - met, phase_margin_deg 68.9835 against 45
   * - stability
     - ff_wcs
     - phase_margin_deg = 67.4146
     - met, phase_margin_deg 67.4146 against 45
   * - comparator
     - ss_cold_high
     - resolve_ns = 3.02235, wrong_decisions = 0, latch_min_v = -8.94757e-05
     - met, resolve_ns 3.02235 against 20
   * - comparator
     - ff_hot_low
     - resolve_ns = 4.32307, wrong_decisions = 0, latch_min_v = -8.34162e-06
     - met, resolve_ns 4.32307 against 20
   * - comparator
     - ss_bcs
     - resolve_ns = 4.2897, wrong_decisions = 0, latch_min_v = -0.00745962
     - met, resolve_ns 4.2897 against 20
   * - comparator
     - ff_wcs
     - resolve_ns = 3.68113, wrong_decisions = 0, latch_min_v = 6.34949e-06
     - met, resolve_ns 3.68113 against 20
   * - startup
     - ss_cold_high
     - start_us = 0.721365, ibias_ua = 7.53886
     - met, start_us 0.721365 against 5
   * - startup
     - ff_hot_low
     - start_us = 0.979731, ibias_ua = 13.0123
     - met, start_us 0.979731 against 5
   * - startup
     - ss_bcs
     - start_us = 1.08559, ibias_ua = 8.5901
     - met, start_us 1.08559 against 5
   * - startup
     - ff_wcs
     - start_us = 0.793933, ibias_ua = 11.5056
     - met, start_us 0.793933 against 5
   * - phases
     - ss_cold_high
     - p1_end_ns = 27.545, p2_width_ns = 67.835, gap_ns = 2.9097, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ff_hot_low
     - p1_end_ns = 21.239, p2_width_ns = 74.698, gap_ns = 2.3634, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ss_bcs
     - p1_end_ns = 23.12, p2_width_ns = 72.444, gap_ns = 2.967, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ff_wcs
     - p1_end_ns = 27.018, p2_width_ns = 68.377, gap_ns = 2.759, missing_edges = 0, bit_errors = 0
     - printed
