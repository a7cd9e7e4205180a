Rectifier datasheet
===================

``rectifier`` is a two-stage differential-drive CMOS rectifier for a UHF
tag at 880 MHz. Each stage is a cross-coupled inverter pair (2 um nfet_01v8
and 8 um pfet_01v8 at L = 0.15 um, drawn ABBA) fed from RFP and RFN through
0.2 pF MiM coupling capacitors, and the two stages are stacked so that stage 1
runs from VSS to VMID and stage 2 from VMID to VOUT. Ci on VMID and CL on
VOUT are 4 pF MiM arrays inside the block, and stage 2 sits in its own deep
n-well. The layout takes 9,129.5 um2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFP, RFN
     - input
     - balanced RF input from the antenna
   * - VOUT
     - output
     - rectified supply
   * - VSS
     - supply
     - ground and substrate

VMID is labelled in the layout for probing but is not a port.

Operating conditions
--------------------

Every figure below is taken with the block driven from a balanced 376.3 Ohm
source at 880 MHz and loaded with 50 kOhm from VOUT to VSS, unless a row
names another load. Input power is always the power the block absorbs (the
mean of v i at both RF terminals over settled periods), never the source
setting. The benches are described in ``doc/rectifier_benches.rst``.

Specification
-------------

The table holds the worst value of each row and where it occurred, from
``signoff run signoff/rectifier.toml`` on a clean clone of commit 07484a2 on
two cores, on the layout extracted with wire resistance. It was written from
that run's ``spec/values.csv`` by
``python3 studies/datasheet_plots.py table --values RUN/spec/values.csv
--config signoff/rectifier.toml --out doc/img/rectifier_spec.csv``, where RUN
is the run folder (``build/signoff/rectifier`` of that clone).

.. csv-table::
   :file: img/rectifier_spec.csv
   :header-rows: 1

For example, the tag's read level (1.0 V) is reached at -14.4 dBm absorbed
and the write level (1.6 V) at -11.6 dBm, both at tt into 50 kOhm. The
stretch row on device voltage is missed because the block has no limiter.
Above about -10 dBm VOUT keeps rising and reaches 3.02 V at -4.7 dBm, which
is what the absolute maximum below is about.

Typical characteristics
-----------------------

The plots are from the sweep and zin benches of the same sign-off run (tt,
50 kOhm), drawn by ``python3 studies/datasheet_plots.py plots --sweep
RUN/spec/sweep/tt --zin RUN/spec/zin --run "signoff run
signoff/rectifier.toml, commit 07484a2"``. The script measures every point
again from the benches' wrdata files through ``amprect.measure``, and its
input R and C agree with the bench's own figures to within 0.1 Ohm and
0.001 fF.

.. figure:: img/rectifier_vout.png

   VOUT against absorbed power.

.. figure:: img/rectifier_pce.png

   Power conversion efficiency against absorbed power. The highest of the
   swept points is 76.9% at -10.2 dBm.

.. figure:: img/rectifier_zin.png

   Input resistance and capacitance of the differential port, parallel form,
   at the fundamental. R falls from 43.2 kOhm at -20 dBm to 9.0 kOhm at
   -5 dBm, and C rises from 35.8 to 47.0 fF.

Absolute maximum
----------------

VOUT must stay at or below 2.0 V at any load. This is the top of the supply
monitor's specified range, and it sits close to the 1.98 V that a thin-oxide
device may carry. Until the shunt limiter of the next release exists, the
absorbed power must be held below the point at which VOUT reaches 2.0 V:

.. list-table::
   :header-rows: 1

   * - Load
     - Absorbed power for VOUT = 2.0 V, worst corner
     - Range over the five corners
   * - 50 kOhm
     - -9.90 dBm (cold)
     - -9.90 to -9.53 dBm
   * - 1 MOhm
     - -21.70 dBm (cold)
     - -21.70 to -18.06 dBm

Note that the 50 kOhm limit is only 0.1 dB above the -10 dBm point at which
the VOUT row is specified, and that a lighter load lowers the limit, by 8 to
12 dB at 1 MOhm. A tag that idles at a light load must therefore be rated by
its lightest load. The figures are from ``signoff sim studies/absmax.toml
vmax`` and ``vmax_1meg`` on the RC extraction, listed in
``doc/crossings.rst``. They were run on the chosen sizes with the pair drawn
AB and were not run again on the ABBA pair. The 1 MOhm search settles slowly
(up to 12 transients and 30 us), so we keep 0.3 dB of margin on it in any
rating.

Open items
----------

These rows of ``signoff/pending`` concern the rectifier:

- The sens bench reads its 1 MOhm figure 0.108 dB (tt) and 0.127 dB (hot)
  higher than the same deck at a four times finer step, past the 0.05 dB
  bound set for the benches. The row is met by more than 3 dB, so the
  verdict does not depend on it.
- The planted pfet-shrink and open-capacitor faults are not caught by the
  VOUT and second-harmonic rows, because the design keeps its margin. LVS
  catches both open-capacitor faults. They stay listed as misses.
- The xschem symbol (``views/rectifier.sym``), the LEF abstract
  (``views/lef/rectifier.lef``) and a behavioural Verilog-A model of VOUT and
  PCE (``views/verilog_a/rectifier.va``, fitted on the schematic at tt and
  27 C by ``studies/rectifier_va_fit.py``) are handed over with the block.
