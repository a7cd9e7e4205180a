Crossings and the absolute maximum
==================================

The rectifier's rows are signed off at the five corners of the
specification. Before those corners count as closed, the shortest bench
(``benches/rectifier_vout.sp``) was run once outside CI at the crossings
that the ranges allow: slow and cold, fast and hot, and the passive
corners (resistors and capacitors both high or both low) against the slow
and fast transistors. The rectifier has no supply, so there is no low
supply to cross with. Every run is on the extracted layout, through
``signoff sim studies/crossings.toml vout``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - A
     - VOUT at -10 dBm
     - Ripple
     - Second harmonic
     - PCE
   * - tt (reference)
     - 1.536 V
     - 1.936 V
     - 2.95 mV
     - -102.8 dBc
     - 75.0%
   * - ss, -40 C
     - 1.573 V
     - 1.895 V
     - 2.85 mV
     - -108.8 dBc
     - 72.0%
   * - ff, 85 C
     - 1.511 V
     - 1.903 V
     - 3.43 mV
     - -99.9 dBc
     - 72.4%
   * - ss, res and cap high
     - 1.536 V
     - 1.926 V
     - 2.54 mV
     - -106.1 dBc
     - 74.3%
   * - ss, res and cap low
     - 1.579 V
     - 1.927 V
     - 3.24 mV
     - -105.5 dBc
     - 74.4%
   * - ff, res and cap high
     - 1.494 V
     - 1.927 V
     - 2.72 mV
     - -100.4 dBc
     - 74.9%
   * - ff, res and cap low
     - 1.544 V
     - 1.934 V
     - 3.51 mV
     - -98.5 dBc
     - 74.9%

The block keeps working at every crossing, and the worst VOUT (1.895 V at
ss and -40 C) is 1.0 V above the specification's 0.9 V, so no crossing is
added as a row and none is listed. Mismatch was not run at the crossings.

Absorbed power for VOUT = 2.0 V
-------------------------------

``benches/rectifier_vmax.sp`` searches the source amplitude for
VOUT = 2.0 V within 0.2% into 50 kOhm (``signoff sim studies/absmax.toml
vmax``, extracted layout).

.. list-table::
   :header-rows: 1

   * - Corner
     - Absorbed power
   * - tt
     - -9.72 dBm
   * - ss
     - -9.69 dBm
   * - ff
     - -9.70 dBm
   * - cold
     - -9.70 dBm
   * - hot
     - -9.60 dBm

At 50 kOhm VOUT therefore passes 2.0 V about 0.3 dB above the binding
-10 dBm point at every corner, as the architecture expected. This holds for
the 50 kOhm load only. A lighter load reaches 2.0 V at less power (case 3
of the second review in ``doc/design_review.rst``), and the 1 MOhm figure
is not measured yet. A 1 MOhm search has not yet been made to settle within
the 12 us that the architecture allows the sens bench, which is not built
yet either.
