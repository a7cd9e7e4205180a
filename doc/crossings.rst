Crossings and the absolute maximum
==================================

The rectifier's rows are signed off at the five corners of the
specification. Before those corners count as closed, the shortest bench
(``benches/rectifier_vout.sp``) was run once outside CI at the crossings
that the ranges allow: slow and cold, fast and hot, and the passive
corners (resistors and capacitors both high or both low) against the slow
and fast transistors. The rectifier has no supply, so there is no low
supply to cross with. Every run is on the layout extracted with wire
resistance, through ``signoff sim studies/crossings.toml vout``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - A
     - VOUT at -10 dBm
     - Ripple
     - Second harmonic
     - PCE
   * - tt (reference)
     - 1.560 V
     - 1.902 V
     - 3.88 mV
     - -66.5 dBc
     - 72.4%
   * - ss, -40 C
     - 1.596 V
     - 1.866 V
     - 3.82 mV
     - -66.7 dBc
     - 69.6%
   * - ff, 85 C
     - 1.542 V
     - 1.879 V
     - 4.58 mV
     - -66.8 dBc
     - 70.1%
   * - ss, res and cap high
     - 1.560 V
     - 1.894 V
     - 3.57 mV
     - -69.8 dBc
     - 71.8%
   * - ss, res and cap low
     - 1.597 V
     - 1.883 V
     - 4.11 mV
     - -68.8 dBc
     - 71.7%
   * - ff, res and cap high
     - 1.531 V
     - 1.912 V
     - 3.82 mV
     - -64.1 dBc
     - 72.3%
   * - ff, res and cap low
     - 1.566 V
     - 1.900 V
     - 4.33 mV
     - -63.5 dBc
     - 72.4%

The block keeps working at every crossing, and the worst VOUT (1.866 V at
ss and -40 C) is 0.97 V above the specification's 0.9 V, so no crossing is
added as a row and none is listed. Two crossings (ff at 85 C, and ff with
resistors and capacitors high) stopped 0.03 and 0.05 dB above -10 dBm, inside
the search window. Mismatch was not run at the crossings. An earlier run on
the extraction with capacitance only gave 1.895 to 1.936 V at the same
crossings.

Absorbed power for VOUT = 2.0 V
-------------------------------

``benches/rectifier_vmax.sp`` and ``benches/rectifier_vmax_1meg.sp`` search
the source amplitude for VOUT = 2.0 V into 50 kOhm and into 1 MOhm, with
VOUT held while A is searched and a free run that confirms the point, as the
sens bench does (``signoff sim studies/absmax.toml vmax`` and ``vmax_1meg``,
on the RC extraction). The 1 MOhm search may take 12 transients and 30 us,
because near its open-circuit voltage the rectified current moves steeply
with A, and at ff it took 10 transients.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 kOhm
     - 1 MOhm
     - PCE at 1 MOhm
   * - tt
     - -9.56 dBm
     - -20.70 dBm
     - 47.1%
   * - ss
     - -9.55 dBm
     - -21.54 dBm
     - 57.0%
   * - ff
     - -9.52 dBm
     - -19.66 dBm
     - 36.9%
   * - cold
     - -9.56 dBm
     - -21.97 dBm
     - 62.9%
   * - hot
     - -9.43 dBm
     - -19.17 dBm
     - 33.1%

At 50 kOhm VOUT passes 2.0 V 0.44 to 0.57 dB above the binding -10 dBm
point. An earlier run on the C-only extraction, with a search that let VOUT
settle after every step of A, gave -9.60 to -9.72 dBm, so wire resistance
moves this point by about 0.15 dB. Into 1 MOhm the block reaches 2.0 V at 10 to 12 dB less
power, -21.97 dBm at cold, and a tag that idles at a light load therefore
leaves the monitor's 2.0 V range far below the -9.7 dBm of the 50 kOhm
rating. The efficiency there is low, and lowest at ff and hot, because the
off switches leak against an output near its open-circuit voltage.
