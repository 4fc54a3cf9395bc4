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
     - settle_ns = 47.5861
     - met, settle_ns 47.5861 against 80
   * - settle
     - ff_hot_low
     - settle_ns = 65.2209
     - met, settle_ns 65.2209 against 80
   * - settle
     - ss_bcs
     - settle_ns = 47.916
     - met, settle_ns 47.916 against 80
   * - settle
     - ff_wcs
     - settle_ns = 68.0288
     - met, settle_ns 68.0288 against 80
   * - stability
     - ss_cold_high
     - phase_margin_deg = 72.2575
     - met, phase_margin_deg 72.2575 against 45
   * - stability
     - ff_hot_low
     - phase_margin_deg = 64.6912
     - met, phase_margin_deg 64.6912 against 45
   * - stability
     - ss_bcs
     - phase_margin_deg = 68.8256
     - met, phase_margin_deg 68.8256 against 45
   * - stability
     - ff_wcs
     - phase_margin_deg = 67.3357
     - met, phase_margin_deg 67.3357 against 45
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
     - p1_end_ns = 27.544, p2_width_ns = 67.837, gap_ns = 2.908, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ff_hot_low
     - p1_end_ns = 21.239, p2_width_ns = 74.699, gap_ns = 2.363, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ss_bcs
     - p1_end_ns = 23.119, p2_width_ns = 72.458, gap_ns = 2.9658, missing_edges = 0, bit_errors = 0
     - printed
   * - phases
     - ff_wcs
     - p1_end_ns = 27.017, p2_width_ns = 68.376, gap_ns = 2.756, missing_edges = 0, bit_errors = 0
     - printed
