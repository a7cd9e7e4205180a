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
     - 1.610 V
     - 1.960 V
     - 5.35 mV
     - -69.9 dBc
     - 76.8%
   * - ss, -40 C
     - 1.631 V
     - 1.959 V
     - 4.70 mV
     - -71.2 dBc
     - 77.0%
   * - ff, 85 C
     - 1.576 V
     - 1.878 V
     - 6.80 mV
     - -65.5 dBc
     - 71.2%
   * - ss, res and cap high
     - 1.595 V
     - 1.963 V
     - 4.79 mV
     - -69.4 dBc
     - 77.1%
   * - ss, res and cap low
     - 1.668 V
     - 1.962 V
     - 5.34 mV
     - -71.4 dBc
     - 77.0%
   * - ff, res and cap high
     - 1.557 V
     - 1.945 V
     - 5.48 mV
     - -67.3 dBc
     - 75.8%
   * - ff, res and cap low
     - 1.633 V
     - 1.946 V
     - 6.12 mV
     - -69.6 dBc
     - 75.7%

The block keeps working at every crossing, and the worst VOUT (1.878 V at
ff and 85 C) is 0.98 V above the specification's 0.9 V, so no crossing is
added as a row and none is listed. Every search stopped within 0.04 dB of
-10 dBm. Mismatch was not run at the crossings. These figures are on the
chosen sizes (2 um nfet, 8 um pfet, metal1 straps) with the pair drawn
ABBA. On the AB pair the worst crossing was also ff at 85 C, at 1.890 V.
On the design note's sizes with li1 straps the worst crossing was ss at
-40 C, at 1.866 V, and on the extraction with capacitance only 1.895 to
1.936 V.

Absorbed power for VOUT = 2.0 V
-------------------------------

``benches/rectifier_vmax.sp`` and ``benches/rectifier_vmax_1meg.sp`` search
the source amplitude for VOUT = 2.0 V into 50 kOhm and into 1 MOhm, with
VOUT held while A is searched and a free run that confirms the point, as the
sens bench does (``signoff sim studies/absmax.toml vmax`` and ``vmax_1meg``,
on the RC extraction). The 1 MOhm search may take 12 transients and 30 us,
because near its open-circuit voltage the rectified current moves steeply
with A. These runs are on the chosen sizes with the pair drawn AB, and
were not run again on the ABBA pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 kOhm
     - 1 MOhm
     - PCE at 1 MOhm
   * - tt
     - -9.80 dBm
     - -19.99 dBm
     - 39.9%
   * - ss
     - -9.83 dBm
     - -20.97 dBm
     - 50.0%
   * - ff
     - -9.71 dBm
     - -18.75 dBm
     - 30.0%
   * - cold
     - -9.90 dBm
     - -21.70 dBm
     - 59.2%
   * - hot
     - -9.53 dBm
     - -18.06 dBm
     - 25.6%

At 50 kOhm VOUT passes 2.0 V 0.10 to 0.47 dB above the binding -10 dBm
point, -9.90 dBm at cold. On the design note's sizes with li1 straps the
same searches gave -9.56 to -9.43 dBm, so the wider pfet moves the 2.0 V
point 0.1 to 0.35 dB down. Into 1 MOhm the block reaches 2.0 V at 8 to
12 dB less power, -21.70 dBm at cold (-21.97 dBm on the design note's
sizes), and a tag that idles at a light load therefore leaves the monitor's
2.0 V range far below the 50 kOhm rating. The efficiency there is low, and
lowest at ff and hot, because the off switches leak against an output near
its open-circuit voltage.
