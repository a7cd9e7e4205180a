Rectifier sizing
================

The rectifier is two cross-coupled stages stacked between VSS and VOUT, each
fed from RFP and RFN through its own 0.2 pF coupling capacitors, with Ci on
VMID and CL on VOUT. Its sizes are code: ``amprect.sizing.rectifier`` holds
the starting point of the design note and the hand estimates below, and its
``size()`` is what the stage and block generators and the templates read.
The flow runs hand analysis, netlist, benches, corners and Monte Carlo,
layout, extraction and re-simulation, and each step records its numbers
here. This is the first step, plus a first look at the extracted layout.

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
