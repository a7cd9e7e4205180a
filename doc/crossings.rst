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

Supply monitor
--------------

The monitor was run at the same crossings, and at ss and 85 C, on its
layout, extracted without wire resistance, through ``signoff sim
studies/monitor_crossings.toml thresholds``, ``step`` and ``dip`` with
``--samples 0``, on the tree of commit 8838c13 (8/8 um amplifier pair,
READY's delay at 1.6 pF, the divider's nodeset in every bench). The slow
ramp (thresholds) and the 40 ns steps from 0 V reach low VDD, and the dips
fall from 1.8 V to 1.3 V and to 0.6 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - READ_OK rise
     - WRITE_OK rise
     - VREF hold from 0.9 V
     - VREF settling after a step
     - Flags early, missing
     - WRITE_OK release, brown-out release
   * - tt (reference)
     - 1.002 V
     - 1.606 V
     - 0.96%
     - 20.2 us
     - 0, 0
     - 5.72, 4.86 us
   * - ss, -40 C
     - 1.002 V
     - 1.606 V
     - 0.38%
     - 23.7 us
     - 0, 0
     - 6.97, 6.35 us
   * - ff, 85 C
     - 1.001 V
     - 1.627 V
     - 2.91%
     - 25.3 us
     - 0, 0
     - 4.84, 4.70 us
   * - ss, 85 C
     - 0.998 V
     - 1.609 V
     - 1.43%
     - 20.9 us (see below)
     - 0, 0
     - 6.41, 4.64 us
   * - ss, resistors and capacitors high
     - 1.001 V
     - 1.609 V
     - 0.93%
     - 25.9 us
     - 0, 0
     - 7.28, 5.82 us
   * - ss, resistors and capacitors low
     - 0.995 V
     - 1.602 V
     - 0.97%
     - 19.0 us
     - 0, 0
     - 5.76, 4.36 us
   * - ff, resistors and capacitors high
     - 1.006 V
     - 1.613 V
     - 1.05%
     - 21.9 us
     - 0, 0
     - 5.52, 5.42 us
   * - ff, resistors and capacitors low
     - 1.000 V
     - 1.607 V
     - 1.07%
     - 16.2 us
     - 0, 0
     - 4.41, 4.01 us

READ_OK stayed high through the 1.3 V dip, WRITE_OK never rose below
1.6 V, and both flags were back 40 us after each dip, at every crossing.
VREF settling misses 20 us at six of the eight crossings, as it does at the
corners of the specification, and that is the only open item of the study
(amprect:study:crossings in ``signoff/pending``). The hold row runs only at
-40 C, so the 2.9% at ff and 85 C and the 1.4% at ss and 85 C are not held
to its 1% limit.

At ss and 85 C the step bench's slow ramp, which gives the reference values
of VREF, lands on the false root of the resistor model described below at
VDD = 1.606 V, where WRITE_OK switches. In one time step the divider taps
jump to 9 kV and beyond, and VREF to 2.17 V (the step deck of the sign-off
run of 8838c13 at ss and 85 C, run again outside the project with the
divider nodes written out). Above 1.6 V that reference is void,
so the bench prints the whole 40 us as the settling of the 1.7 and 2.0 V
steps. The steps themselves are sound. Against VREF's own value at 40 us,
read with a short script outside the project, they settle within 1% in 16.5
to 20.9 us, and the flags of every step are right. The same deck with a
ceiling of 5 or 20 us instead of 10 us passes that point on the physical
solution (trial runs outside the project).

The steps at ss and 85 C were also run over 40 mismatch samples
(``signoff sim signoff/supply_monitor.toml step --corner ss --at temp=85
--samples 40`` on the tree of commit 8838c13). Every step of every sample
settled, in 13.8 to 21.6 us. WRITE_OK was low at the end of the 1.7 V step
in samples 2, 6 and 28, and READ_OK high to the end of the 0.9 V step in
sample 13, as thresholds moved by mismatch past those levels would leave
them.

At ss with the passive corners high the first run of this study (tree of
commit 1574d22) failed: both flags rose together at 0.635 V on the slow
ramp, and flags rose early in the steps. The divider taps sat at 50 to
135 V while VDD was 0.63 V. This is a false root of the DC solution and not
a solver setting (*amprect architecture*, Supply monitor). The kit writes
the res_xhigh_po body as a behavioural resistor scaled by
1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 = -0.1228, so its value
falls with the voltage across a segment and passes through zero at
|V| = 6.97 / Efac, about 80 V across a 5.45 um segment. Every monitor bench
therefore sets ``.nodeset`` on tap_read, tap_write, hyst_read and
hyst_write at 0 V, which starts the operating point next to the physical
one.

The thresholds bench was run at this crossing in trial decks outside the
project, with sign-off's own start-up file:

.. list-table::
   :header-rows: 1

   * - Extraction
     - Without the nodeset
     - With the nodeset
   * - main at 80879b2
     - 0.635 and 0.635 V
     - 1.000 and 1.605 V
   * - commit 0b5ba25 (the dip sizes with READY's delay at 0.4 pF)
     - 1.002 and 1.610 V
     - 1.000 and 1.609 V

On the extraction of these sizes the solver misses the false root even
without the nodeset, and the nodeset stays in every bench, so that no
figure depends on where the solver happens to land.
