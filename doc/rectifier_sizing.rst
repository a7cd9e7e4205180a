Rectifier sizing
================

The rectifier is two cross-coupled stages stacked between VSS and VOUT, each
fed from RFP and RFN through its own 0.2 pF coupling capacitors, with Ci on
VMID and CL on VOUT. Its sizes are code: ``amprect.sizing.rectifier`` holds
the starting point of the design note and the hand estimates below, and its
``size()`` is what the stage and block generators and the templates read.
The flow runs hand analysis, netlist, benches, corners and Monte Carlo,
layout, extraction and re-simulation, and each step records its numbers
here. So far that is the hand analysis, a first look at the extracted
layout, the body study, the effect of wire resistance, and a first sweep of
the sizes on the schematic.

Hand analysis
-------------

The table lists what ``python -m amprect.sizing.rectifier`` prints.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cc reactance at 880 MHz
     - 904 Ohm
   * - nfet switch, 2/0.15 um
     - 278 Ohm
   * - pfet switch, 4/0.15 um
     - 577 Ohm
   * - load current at 1.8 V
     - 36.0 uA
   * - CL for 20 mV ripple
     - 1.02 pF
   * - CL and Ci chosen
     - 4.00 pF, 3.9 times the minimum
   * - ripple with them
     - 5.1 mV
   * - available power for -10 dBm absorbed
     - 714 uW
   * - open-circuit amplitude, first guess
     - 1.47 V
   * - Cc unit
     - 4 x 4.815 um, 200.1 fF
   * - Ci and CL unit
     - 20 x 9.815 um, 4.003 pF

The switch resistances are square-law estimates with 1 V of overdrive and
un Cox of 270 uA/V2 (nfet) and 65 uA/V2 (pfet). The square law leaves out
velocity saturation, so it reads low at L = 0.15 um. The kit model at tt
gives 405 Ohm for the nfet and 861 Ohm for the pfet with 1.8 V of gate drive
and 50 mV across the switch (``tests/test_switch_resistance.py``, which holds
the estimates to within a factor of 1.7 below these). The nfet switch is then
well under the 904 Ohm of Cc, but the pfet switch is close to it, so the
pfet width is the first size that the benches' study will move. The leakage side of
the trade-off (the reverse current of the off switch against the 36 uA load)
is not estimated yet and comes with the benches.

The first guess for the amplitude assumes that the block absorbs 14% of the
available power A^2 / (8 Rs), as the schematic probe of the architecture did.
The MiM unit sides are solved from the kit's area and perimeter terms
(2 fF/um2 and 0.19 fF/um) and rounded up to the 5 nm grid.

Layout
------

The block is drawn by ``amprect.blocks.rectifier`` and signed off in
``signoff/rectifier.toml``. Stage 2 is placed 5 um above stage 1, so that its
deep n-well ring clears the stage 1 n-well (nwell.7, 4.5 um), and Ci and CL
sit 3 um below stage 1. VMID and VOUT run down the centre line on metal3, at
0.9 um either side, to the top plates of Ci and CL.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - RFP, RFN
     - metal3
     - balanced RF input, on the straps that join the two stages' Cc bottom plates
   * - VOUT
     - metal3
     - rectified output, stage 2 HI and the deep n-well
   * - VSS
     - metal1
     - ground, the stage 1 p+ ring and the bottom plates of Ci and CL, and the only substrate tap net
   * - VMID (label only)
     - metal1
     - stage 1 HI, stage 2 LO and its isolated p-well, and Ci

The bounding box is 8,102.2 um2 (the ``rectifier.area_um2`` figure of
``signoff run signoff/rectifier.toml``), against the specification's
30,000 um2.

First look on the extraction
----------------------------

One plain transient was run outside CI on the netlist that ``signoff extract
signoff/rectifier.toml rectifier`` wrote, at tt, with the balanced
376.3 Ohm source (two antiphase sines of A/2, each through 188.15 Ohm), a
50 kOhm load, a T/64 step, and .ic of 1.8 V on VOUT and 0.9 V on VMID. The
figures are averages over the last 8 periods, and the absorbed power is the
mean of v(RFP) i(RFP) + v(RFN) i(RFN) into the block. The settle tests and
the search of the benches were not used.

.. list-table::
   :header-rows: 1

   * - A
     - run
     - absorbed
     - VOUT
     - VMID
     - PCE
     - ripple
   * - 1.47 V
     - 1.5 us
     - -10.47 dBm
     - 1.826 V
     - 0.914 V
     - 74.3%
     - not measured
   * - 1.55 V
     - 2.0 us
     - -9.89 dBm
     - 1.958 V
     - 0.980 V
     - 74.8%
     - 3.0 mV pp

The first run was not checked for settling. In the second run VOUT moved by less than 0.01 mV between the 8 periods
ending at 1.6 us and those ending at 2.0 us. Both points lie above the
specification's 0.9 V at -10 dBm, close to the schematic probe of the
architecture (1.93 V at -10 dBm), and the benches will start their search
from them.

Stage 2 body: deep n-well against the substrate
-----------------------------------------------

Stage 2 is drawn with its nfets in an isolated p-well at VMID inside a deep
n-well at VOUT. For comparison the block was built once with stage 2 on the
substrate (``python -m amprect.build --study stage2_substrate``), which
passes DRC and LVS in ``studies/stage2_substrate.toml``. Both were run at tt
on the extraction, outside CI: the vout bench (``signoff sim ... vout
--corner tt``, with its 40 mismatch samples) and the body bench
``benches/rectifier_body.sp`` at two fixed amplitudes, settled by the same
tests as the other benches (``signoff sim studies/stage2_dnwell.toml body``
and the same for the substrate). The gate-to-body figure is gate_vmid_v for
the deep n-well and gate_vss_v for the substrate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deep n-well (as drawn)
     - Substrate
   * - area
     - 8,102 um2
     - 7,920 um2
   * - VOUT at -10 dBm (vout bench)
     - 1.936 V
     - 1.944 V
   * - PCE at -10 dBm (vout bench)
     - 75.0%
     - 75.7%
   * - worst second harmonic, 40 samples
     - -37.8 dBc
     - -39.7 dBc
   * - stage 2 nfet gate to body, A = 1.54 V (-10 dBm)
     - 1.18 V
     - 2.15 V
   * - stage 2 nfet gate to body, A = 2.54 V (-4.7 dBm)
     - 1.80 V
     - 3.39 V

On the substrate the stage 2 gates swing 2.15 V above their body at the
binding point and 3.39 V near -5 dBm, past the 1.98 V that a thin-oxide
device may carry, as the architecture expected. The deep n-well keeps them
at 1.18 V and 1.80 V for 182 um2 of area. The substrate version reads
0.7 points more PCE at -10 dBm, so the body effect that the architecture
expected to cost PCE does not show at this size. We keep the deep n-well
for the device voltage.

The body study was run on the extraction with capacitance only, and
``studies/stage2_dnwell.toml`` and ``studies/stage2_substrate.toml`` keep
``parasitics = "c"`` so that it can be repeated as it was run.

Wire resistance
---------------

The block and both stage cells are signed off with ``parasitics = "rc"``,
so Magic extracts the resistance of every wire as well as its capacitance.
The table compares the worst figure of each row on the two extractions of
the same layout. The C-only figures are from ``signoff run build/c_only.toml
--only spec`` (8 cores), a copy of ``signoff/rectifier.toml`` with
``parasitics = "c"`` that is not committed, and the RC figures from
``bash .ci/run`` on a clean clone pinned to two cores. Both runs were made
in the session that moved the sign-off to RC. The vout bench of the C-only
run still started its search from the hand estimate of 1.47 V, and its
results lie within the same 0.05 dB window of -10 dBm.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - C only
     - RC
     - Change
   * - vout_m10dbm (worst corner, cold)
     - at least 0.9 V
     - 1.915 V
     - 1.884 V
     - -31 mV
   * - ripple_m10dbm (worst corner, hot)
     - at most 20 mV
     - 3.20 mV
     - 4.30 mV
     - +1.1 mV
   * - h2_corners (worst corner, ff)
     - at most -30 dBc
     - -99.4 dBc
     - -63.9 dBc
     - +35 dB
   * - h2_mc (worst of 40, sample 39)
     - at most -30 dBc
     - -37.8 dBc
     - -40.0 dBc
     - -2.2 dB
   * - vout_mc (mean - 3 sigma)
     - at least 0.9 V
     - 1.927 V
     - 1.896 V
     - -31 mV
   * - pce_peak (tt)
     - at least 25%
     - 74.5%
     - 71.9%
     - -2.6 points
   * - area
     - at most 30,000 um2
     - 8,102 um2
     - 8,102 um2
     - none
   * - vstress (stretch, tt)
     - at most 1.98 V
     - 3.11 V
     - 3.09 V
     - -0.02 V
   * - p1v_1meg (stretch, worst corner, cold)
     - at most -23.4 dBm
     - -27.69 dBm (ss did not settle)
     - -27.40 dBm
     - +0.29 dB
   * - p_read (project's, worst corner, cold)
     - none
     - -13.91 dBm
     - -13.82 dBm
     - +0.09 dB
   * - p_write (project's, worst corner, cold)
     - none
     - -11.20 dBm
     - -11.10 dBm
     - +0.10 dB
   * - rin and cin at -10 dBm (stretch, tt)
     - none
     - 10.7 kOhm, 24.6 fF
     - 11.1 kOhm, 24.0 fF
     - +0.4 kOhm, -0.6 fF

Every binding row still holds with a wide margin. VOUT, its mean minus
3 sigma and the peak PCE move by more than the search resolves (the 0.05 dB
window of the vout bench is worth about 11 mV of VOUT), and the reason is the
resistance between the coupling capacitors and the switches.
``python3 -m amprect.measure wiring`` reads it from the RC netlist that
sign-off simulates:

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Resistance
   * - RFP, RFN
     - port
     - Cc bottom plates
     - 0.13 Ohm
   * - N1, N2 (both stages)
     - Cc top plates
     - nfet drains
     - 201 to 202 Ohm
   * - N1, N2 (both stages)
     - Cc top plates
     - pfet drains
     - 255 to 256 Ohm
   * - N1, N2 (both stages)
     - Cc top plates
     - nfet and pfet gates
     - 523 to 761 Ohm
   * - VSS
     - port
     - stage 1 nfet sources
     - 97 to 184 Ohm
   * - VMID
     - label
     - stage 1 pfet and stage 2 nfet sources
     - 88 to 328 Ohm
   * - VOUT
     - port
     - stage 2 pfet sources
     - 144 to 337 Ohm
   * - VOUT, VMID
     - port or label
     - CL and Ci top plates
     - 7 and 15 Ohm

The metal routes add less than an ohm. The drain of every finger reaches its
metal1 pad through a li1 strap 0.17 um wide, 2.2 um long on a 1 um nfet finger
and 3.2 um long on a 2 um pfet finger. At the 12.8 Ohm per square of li1 in
the kit's Magic technology that is 13 and 19 squares, or 165 and 241 Ohm by
hand, against 201 and 255 Ohm in the extraction, which adds the contacts and
the spread along the contact stripe. The sources reach their rails through
straps of the same kind, and the gates through their poly bar and strap.
These resistances sit in series with switches of about 405 Ohm (nfet) and
861 Ohm (pfet) at tt, so they add roughly a third to the conduction loss,
which is the 2.6 points of PCE and the 31 mV of VOUT. The two halves match
to 0.4 Ohm, which is why the corner harmonic leaves the numerical floor of
the C-only netlist (-99 dBc) but stays 34 dB inside its row. The ripple rises
by 1.1 mV and its worst mismatch sample moves by 2.2 dB. Neither was traced
to a wire by a separate run. Widening or doubling the straps with metal1 is
the first lever for the sizing study.

Sizing sweep on the schematic
-----------------------------

``python3 studies/sizing_sweep.py`` builds the schematic netlist of the
block for each entry of its table of sizes, runs the project's benches on
it at tt without mismatch (``signoff sim studies/sizing.toml ...
--schematic``), and writes ``studies/sizing_sweep.csv``. Widths are per
inverter, in two fingers. The table below is its first run, with 6 variants
at a time on 6 cores (8.5 minutes), and later runs of p16 and n4p16 added
to it. It is the netlist step of the sizing
study, so it carries no wire resistance, and the hand analysis that it is to
be held against is not written yet.

.. list-table::
   :header-rows: 1

   * - Variant
     - nfet, pfet, L (um)
     - Cc
     - VOUT at -10 dBm
     - PCE at -10 dBm
     - 1.0 V, 50 kOhm
     - 1.6 V, 50 kOhm
     - 1.0 V, 1 MOhm
   * - base
     - 2, 4, 0.15
     - 0.2 pF
     - 1.938 V
     - 75.1%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm
   * - n1
     - 1, 4, 0.15
     - 0.2 pF
     - 1.919 V
     - 73.6%
     - -14.12 dBm
     - -11.33 dBm
     - -28.31 dBm
   * - n4
     - 4, 4, 0.15
     - 0.2 pF
     - 1.911 V
     - 73.1%
     - -14.34 dBm
     - -11.41 dBm
     - -28.41 dBm
   * - p2
     - 2, 2, 0.15
     - 0.2 pF
     - 1.841 V
     - 67.3%
     - -14.00 dBm
     - -11.02 dBm
     - -28.35 dBm
   * - p8
     - 2, 8, 0.15
     - 0.2 pF
     - 1.986 V
     - 78.9%
     - -14.47 dBm
     - -11.73 dBm
     - -28.48 dBm
   * - n1p2
     - 1, 2, 0.15
     - 0.2 pF
     - 1.846 V
     - 68.0%
     - -13.91 dBm
     - -11.02 dBm
     - -28.28 dBm
   * - n4p8
     - 4, 8, 0.15
     - 0.2 pF
     - 1.973 V
     - 77.9%
     - -14.61 dBm
     - -11.77 dBm
     - -28.55 dBm
   * - p16
     - 2, 16, 0.15
     - 0.2 pF
     - 2.003 V
     - 79.4%
     - -14.58 dBm
     - -11.86 dBm
     - -28.49 dBm
   * - n4p16
     - 4, 16, 0.15
     - 0.2 pF
     - 1.991 V
     - 79.3%
     - -14.80 dBm
     - -12.00 dBm
     - -28.67 dBm
   * - l25
     - 2, 4, 0.25
     - 0.2 pF
     - 1.843 V
     - 68.1%
     - -13.67 dBm
     - -10.95 dBm
     - -27.51 dBm
   * - l50
     - 2, 4, 0.50
     - 0.2 pF
     - 1.696 V
     - 57.3%
     - -13.01 dBm
     - -10.33 dBm
     - -26.35 dBm
   * - cc100
     - 2, 4, 0.15
     - 0.1 pF
     - 1.940 V
     - 75.3%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm
   * - cc400
     - 2, 4, 0.15
     - 0.4 pF
     - 1.938 V
     - 75.1%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm

The pfet is the weaker switch. Doubling it to 8 um gains 3.8 points of PCE
at -10 dBm and 0.17 dB of read sensitivity, halving it loses 7.8 points,
while the nfet is near its best at 2 um. A longer channel loses at every
power, even into 1 MOhm, so at these sizes the on-resistance outweighs the
off-state leakage. Cc changes the source amplitude that a point needs
(1.048 V against 1.076 V at the read level for 0.4 and 0.2 pF) but not the
power the block absorbs for it, because the capacitor itself loses
nothing. Past 8 um the pfet gains little: p16 reads 79.4% and -14.58 dBm.
The best variant here, n4p16, is still 0.7 dB short of the -15.5 dBm read
target and 0.33 dB short of the -29 dBm sensitivity target on the
schematic, before the 0.1 to 0.3 dB that the wiring takes.

In the first run of n4p16 the sens bench gave no figure. Its held runs ended
with the hold current at -0.029%, -0.009%, +0.002% and -0.00004% of the
load, all inside the 0.1% window, but none of them passed the test that the
hold current has settled, so the search ran out of transients. Held runs
near the target are now run again twice as long at the same A, and the
n4p16 row of the table is from a run after that change.

The peak PCE column of the CSV is empty for every variant but base, cc100
and cc400. ``benches/rectifier_sweep.sp`` starts at A = 0.87 V (about
-21 dBm), and there VOUT did not settle within the 3 us that each point may
take, so the sweep gave no figure and ``sizing_sweep.py`` exited 1. A sweep run
from the top down was tried once and is not kept: VOUT then falls to each
point through the load, but on the RC extraction at tt it still stopped at
its -20.3 dBm point, which did not settle in 3 us, and on the schematic of
n1 at -16.4 dBm. The VMID residual there stays near 0.16% from one 0.6 us
run to the next, while VOUT itself moves by less than 0.01%. On base the
sweep's peak (74.6%) lies below the PCE of the vout bench at -10 dBm
(75.1%), because no sweep point falls at -10 dBm.
