Rectifier sizing
================

The rectifier is two cross-coupled stages stacked between VSS and VOUT, each
fed from RFP and RFN through its own 0.2 pF coupling capacitors, with Ci on
VMID and CL on VOUT. Its sizes are code: ``amprect.sizing.rectifier`` holds
them with the hand analysis, and its ``size()`` is what the stage and block
generators and the templates read. Each inverter has a 2 um nfet and an
8 um pfet at L = 0.15 um, both in two fingers, and the drains and sources
are strapped with metal1 over their contact stripes. The design note
started from a 4 um pfet. The sections below follow the flow: hand
analysis, netlist, benches, corners and Monte Carlo, layout, extraction and
re-simulation.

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
   * - pfet switch, 8/0.15 um
     - 288 Ohm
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
gives 405 Ohm for the nfet and 417 Ohm for the pfet with 1.8 V of gate drive
and 50 mV across the switch (``tests/test_switch_resistance.py``, which holds
the estimates to within a factor of 1.7 below these). At the design note's
4 um the pfet read 861 Ohm, close to the 904 Ohm of Cc, which is why the
pfet is the size that moved.

The first guess for the amplitude assumes that the block absorbs 14% of the
available power A^2 / (8 Rs), as the schematic probe of the architecture did.
The MiM unit sides are solved from the kit's area and perimeter terms
(2 fF/um2 and 0.19 fF/um) and rounded up to the 5 nm grid.

Stage model
~~~~~~~~~~~

The resistances above say nothing about leakage, so the trade-off is worked
out with a quasi-static model of one stage (``amprect.sizing.stage_model``).
N1 and N2 swing as antiphase sines of amplitude a about a common level. Each
switch follows an EKV-style law that runs from weak to strong inversion and
conducts in either direction, with its threshold, slope, specific current,
mobility term and DIBL fitted to DC sweeps of the kit model at tt
(``python3 studies/switch_fit.py``). For a given a and load the model finds
the node level at which Cc carries no DC current and the rail at which the
stage delivers the load current. The absorbed power is the output power plus
the dissipation of every switch over one period, split into forward
conduction (the on-resistance side) and current against the rectifying
direction (the leakage side, which holds both the subthreshold current and
the reverse conduction while a node is past its rail). Both stages see the
same a, so VOUT is twice the stage rail. Searches on a give the four figures
of the study: VOUT and PCE at -10 dBm into 50 kOhm, the power for 1.0 V and
1.6 V into 50 kOhm, and the power for 1.0 V into 1 MOhm. The peak PCE is the
best of 40 amplitudes that absorb -20 to -5 dBm.

For the drawn layout the model adds two losses, each from the currents it
has already found. The diffusion contacts carry the switch current through
185 Ohm (n) or 585 Ohm (p) per licon, one licon every 0.34 um of finger,
with the drain stripe in series with the two source stripes in parallel.
The gates carry the current that charges their capacitance (1.15 fF/um
for the nfet and 0.83 fF/um for the pfet, from a transient of the kit
model at the 1 MOhm point, ``studies/gate_charge.sp``) through the poly
finger, contacted at one end, the bar and its single licon of 152 Ohm.

``python -m amprect.sizing.rectifier --model`` gives, for the design note's
start and the chosen sizes:

.. list-table::
   :header-rows: 1

   * - Figure
     - Start 2/4 um
     - Start, drawn
     - Chosen 2/8 um
     - Chosen, drawn
   * - VOUT at -10 dBm
     - 1.942 V
     - 1.917 V
     - 1.972 V
     - 1.948 V
   * - PCE at -10 dBm
     - 75.4%
     - 73.5%
     - 77.8%
     - 75.9%
   * - peak PCE
     - 75.6% at -10.7 dBm
     - 73.7% at -10.6 dBm
     - 78.6% at -11.1 dBm
     - 76.7% at -11.0 dBm
   * - forward, reverse, contact, gate loss at -10 dBm
     - 22.1, 2.5, 0, 0 uW
     - 21.6, 2.2, 2.5, 0.1 uW
     - 19.2, 3.0, 0, 0 uW
     - 18.7, 2.7, 2.1, 0.5 uW
   * - 1.0 V into 50 kOhm
     - -14.64 dBm
     - -14.57 dBm
     - -14.76 dBm
     - -14.67 dBm
   * - 1.6 V into 50 kOhm
     - -11.61 dBm
     - -11.51 dBm
     - -11.79 dBm
     - -11.69 dBm
   * - 1.0 V into 1 MOhm
     - -28.69 dBm
     - -28.55 dBm
     - -28.69 dBm
     - -28.21 dBm
   * - reverse over forward charge at 1 MOhm
     - 0.9%
     - 0.9%
     - 3.4%
     - 3.4%

At -10 dBm the forward conduction loss dominates: the 38 uA load passes
through switches that see only a few hundred millivolts of gate drive, so
most of the loss is the drop across a switch in moderate inversion, and the
reverse current is a tenth of it. At 1.0 V into 1 MOhm the stage runs with
a = 0.34 V, deep in weak inversion, where a wider switch gains only
n Ut ln 2 (27 mV for the nfet, 41 mV for the pfet) of drop for each doubling while its reverse charge
grows in proportion, so the sensitivity barely moves with width. On the
drawn layout the gate loss is what separates the sizes at 1 MOhm: the pfet
gate current grows with its width and the poly resistance with its finger
length, so the loss of two long fingers grows with the square of the width.

The model is held to the benches at one point by
``tests/test_stage_model.py``: the start sizes on the schematic at tt
(``studies/sizing_sweep.csv``, row base) within 3% in VOUT, 3 points in PCE
and 1 dB in each power. It reads 1.942 V against 1.938 V, 75.4% against
75.1%, -14.64, -11.61 and -28.69 dBm against -14.30, -11.47 and
-28.42 dBm, and a peak of 75.6% against the sweep's 75.0%. On the RC
extraction at tt the drawn model reads
73.5% for the start sizes against 73.5% from the vout bench, and 75.9% and
-28.21 dBm for the chosen sizes against 76.7% and -27.72 dBm (``studies/layout_sizes.csv``).

The model over the plane of widths, each in two fingers, is
``studies/sizing_plane.csv`` (schematic, ``--plane``) and
``studies/sizing_plane_drawn.csv`` (with contacts and gates,
``--plane --drawn``). On the schematic it predicts that the nfet wants
3 to 4 um and the pfet 12 to 24 um: peak PCE rises to 80 to 83% there and
the read level improves by 0.3 to 0.4 dB, while the 1 MOhm power stays
within 0.3 dB of -28.7 dBm over the whole plane. Drawn in two fingers the
PCE at -10 dBm flattens at 75.9% for 2/8 and 3/12 um, and the 1 MOhm power
loses 0.7 dB from 2/8 to 2/12 um, because the contact and gate losses grow
with the finger width. The predicted optimum of the drawn block is therefore
a 2 to 3 um nfet with an 8 um pfet. More fingers would keep the fingers
short, but the extraction cost that stops that is in the layout section
below.

Cc, Ci and CL
~~~~~~~~~~~~~

Cc carries no loss in the model, so it only sets the source amplitude that
a point needs, through its divider with the node capacitance (the gates of
the other inverter, about 9 fF at the chosen sizes, and the drain
junctions). The schematic sweep confirms this: 0.1, 0.2 and 0.4 pF absorb
the same power for the same VOUT. Cc stays at the design note's 0.2 pF,
four units of 4.8 um. Ci and CL stay at 4 pF, four times what the 20 mV
ripple row needs at 1.8 V into 50 kOhm. The sixteen Cc units and the 40
store units hold about 4,200 um2 of MiM, under half of the block's 9,130 um2.

Sizing sweep on the schematic
-----------------------------

``python3 studies/sizing_sweep.py`` builds the schematic netlist of the
block for each entry of its table of sizes, runs the project's benches on
it at tt without mismatch (``signoff sim studies/sizing.toml ...
--schematic``), and writes ``studies/sizing_sweep.csv``. Widths are per
inverter, in two fingers unless the table says otherwise. The schematic
carries no wire resistance, so this is the netlist step of the study, and
its figures sit next to the stage model's plane. The table is one run of
every variant, 5 at a time on 6 cores, with the benches as committed with
the chosen sizes.

.. list-table::
   :header-rows: 1

   * - Variant
     - nfet, pfet, L (um)
     - Cc
     - VOUT at -10 dBm
     - PCE at -10 dBm
     - peak PCE
     - 1.0 V, 50 kOhm
     - 1.6 V, 50 kOhm
     - 1.0 V, 1 MOhm
   * - base
     - 2, 4, 0.15
     - 0.2 pF
     - 1.938 V
     - 75.1%
     - 75.0%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm
   * - n1
     - 1, 4, 0.15
     - 0.2 pF
     - 1.931 V
     - 73.7%
     - 73.3%
     - -14.12 dBm
     - -11.33 dBm
     - -28.31 dBm
   * - n4
     - 4, 4, 0.15
     - 0.2 pF
     - 1.911 V
     - 73.1%
     - 73.1%
     - -14.34 dBm
     - -11.41 dBm
     - -28.41 dBm
   * - p2
     - 2, 2, 0.15
     - 0.2 pF
     - 1.838 V
     - 67.3%
     - 67.2%
     - -14.00 dBm
     - -11.02 dBm
     - -28.35 dBm
   * - p8
     - 2, 8, 0.15
     - 0.2 pF
     - 1.986 V
     - 78.9%
     - 79.1%
     - -14.47 dBm
     - -11.73 dBm
     - -28.48 dBm
   * - n1p2
     - 1, 2, 0.15
     - 0.2 pF
     - 1.845 V
     - 67.9%
     - 69.0%
     - -13.91 dBm
     - -11.02 dBm
     - -28.28 dBm
   * - n4p8
     - 4, 8, 0.15
     - 0.2 pF
     - 1.973 V
     - 77.9%
     - 78.3%
     - -14.61 dBm
     - -11.77 dBm
     - -28.55 dBm
   * - p16
     - 2, 16, 0.15
     - 0.2 pF
     - 2.001 V
     - 79.4%
     - no figure
     - -14.58 dBm
     - -11.86 dBm
     - -28.49 dBm
   * - n4p16
     - 4, 16, 0.15
     - 0.2 pF
     - 1.997 V
     - 79.1%
     - 82.3%
     - -14.80 dBm
     - -12.00 dBm
     - -28.67 dBm
   * - n3p16
     - 3, 16, 0.15
     - 0.2 pF
     - 2.004 V
     - 79.5%
     - 81.9%
     - -14.73 dBm
     - -11.97 dBm
     - -28.62 dBm
   * - n4p24
     - 4, 24, 0.15
     - 0.2 pF
     - 1.986 V
     - 78.9%
     - 83.4%
     - -14.87 dBm
     - -12.08 dBm
     - -28.69 dBm
   * - n4p32
     - 4, 32, 0.15
     - 0.2 pF
     - 1.979 V
     - 78.3%
     - 83.7%
     - -14.91 dBm
     - -12.11 dBm
     - -28.66 dBm
   * - n6p16
     - 6, 16, 0.15
     - 0.2 pF
     - 1.981 V
     - 78.2%
     - 82.1%
     - -14.84 dBm
     - -12.00 dBm
     - no figure
   * - n6p24
     - 6, 24, 0.15
     - 0.2 pF
     - 1.974 V
     - 78.0%
     - 83.5%
     - -14.94 dBm
     - -12.10 dBm
     - -28.75 dBm
   * - n8p24
     - 8, 24, 0.15
     - 0.2 pF
     - 1.963 V
     - 77.1%
     - 83.1%
     - -14.97 dBm
     - -12.09 dBm
     - -28.76 dBm
   * - n6p24f12
     - 6, 24, 0.15, 12 fingers
     - 0.2 pF
     - 1.975 V
     - 78.0%
     - no figure
     - -14.95 dBm
     - -12.10 dBm
     - -28.72 dBm
   * - l25
     - 2, 4, 0.25
     - 0.2 pF
     - 1.842 V
     - 68.0%
     - 70.7%
     - -13.67 dBm
     - -10.95 dBm
     - -27.51 dBm
   * - l50
     - 2, 4, 0.50
     - 0.2 pF
     - 1.698 V
     - 57.3%
     - 65.4%
     - -13.01 dBm
     - -10.33 dBm
     - -26.35 dBm
   * - cc100
     - 2, 4, 0.15
     - 0.1 pF
     - 1.940 V
     - 75.3%
     - 75.2%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm
   * - cc400
     - 2, 4, 0.15
     - 0.4 pF
     - 1.938 V
     - 75.1%
     - 75.0%
     - -14.30 dBm
     - -11.47 dBm
     - -28.42 dBm

The pfet is the weaker switch. Doubling it to 8 um gains about four points
of PCE at -10 dBm and 0.17 dB of read level, and halving it loses eight
points, while the nfet is near its best at 2 to 3 um. A longer channel loses
at every power, even into 1 MOhm, so at these sizes the on-resistance
outweighs the off-state leakage. Cc changes the source amplitude that a
point needs (1.048 V against 1.076 V at the read level for 0.4 and 0.2 pF)
but not the power the block absorbs for it. Wider switches keep raising the
peak PCE, to about 83 to 84% for pfets of 24 to 32 um, and the read level, to
-14.97 dBm for n8p24, but the 1 MOhm power stays between -28.3 and
-28.8 dBm over every width at L = 0.15 um. The stage model reads the same
way (``studies/sizing_plane.csv``).

Three cells of the table are empty, and ``sizing_sweep.py`` exits 1 for
them. The sweep of p16 and of n6p24f12 stopped at a point near -19 dBm
that did not settle within 3 us, and the free run of the sens bench on
n6p16 did not settle after 6 transients, as in the earlier run of that
variant. These are listed misses of the study, not of the block.

Layout candidates and the cost of extraction
--------------------------------------------

The schematic's best sizes do not survive the layout as drawn in two
fingers. ``python3 studies/layout_sizes.py`` draws each candidate with
``amprect.blocks.rectifier``, extracts it with wire resistance
(``studies/layout_sizes.toml``) and runs the vout, sens and read benches at
tt. Its first run, at commit e4d505f, was on the layout that reached every
drain and source through a 0.17 um li1 strap. That strap gave the
design note's sizes 72.4% at -10 dBm, and a 4/16 um pair in eight fingers
75.7%.

Every licon of a stripe now lands on li1 that is covered by a metal1 strap
(``amprect.primitives.mos``), so the drain current runs on metal1 to its pad
and the source current to its rail. From the Cc top plate the drains are
100 Ohm (nfet) and 76 Ohm (pfet) away on the chosen sizes, against 201 and
255 Ohm with the li1 straps at the start sizes (``python3 -m
amprect.measure wiring``). What is left is the licon itself, 185 Ohm on
n diffusion and 585 Ohm on p diffusion in the kit's Magic technology.

.. list-table::
   :header-rows: 1

   * - Candidate
     - nfet, pfet (um), fingers
     - Resistors
     - VOUT at -10 dBm
     - PCE at -10 dBm
     - 1.0 V, 50 kOhm
     - 1.0 V, 1 MOhm
   * - n2p4f2
     - 2, 4, 2
     - 517
     - 1.925 V
     - 73.5%
     - -14.24 dBm
     - -28.16 dBm
   * - n2p8f2
     - 2, 8, 2
     - 517
     - 1.962 V
     - 76.7%
     - -14.37 dBm
     - -27.72 dBm
   * - n2p6f2
     - 2, 6, 2
     - 517
     - 1.952 V
     - 75.9%
     - -14.34 dBm
     - -28.00 dBm
   * - n2p8f4
     - 2, 8, 4
     - 1,335
     - 1.938 V
     - 75.6%
     - -14.37 dBm
     - -27.42 dBm
   * - n2p10f2
     - 2, 10, 2
     - 517
     - 1.964 V
     - 76.5%
     - -14.38 dBm
     - -27.32 dBm
   * - n3p8f2
     - 3, 8, 2
     - 517
     - 1.959 V
     - 76.4%
     - -14.47 dBm
     - -27.71 dBm
   * - n3p10f2
     - 3, 10, 2
     - 517
     - 1.960 V
     - 76.6%
     - -14.49 dBm
     - -27.35 dBm
   * - n3p12f2
     - 3, 12, 2
     - 517
     - 1.956 V
     - 76.2%
     - -14.48 dBm
     - -26.91 dBm
   * - n4p16f2
     - 4, 16, 2
     - 517
     - 1.922 V
     - 74.2%
     - -14.46 dBm
     - -25.78 dBm

The 1 MOhm power gets worse as the pfet widens, by 0.16 dB from 4 to 6 um,
0.28 dB from 6 to 8 um and 0.40 dB from 8 to 10 um, and so does the PCE
past 8 to 10 um. The fingers grow with the width, and the current that
charges the gates runs the full length of each poly finger from the bar at
its end. The stage model with contacts and gates follows the same course
(``studies/sizing_plane_drawn.csv``), 0.4 to 0.5 dB more hopeful at
1 MOhm.

More fingers would shorten them, but the RC extraction grows with the
finger count, not with the width. Magic extracts every wire with
``extresist`` at a threshold of 0, so every finger adds its own network of
contacts, well and poly. The CPU time of one fixed 0.2 us transient on each
extraction (``python3 studies/extraction_cost.py``, one run after another
on a loaded machine) was:

.. list-table::
   :header-rows: 1

   * - Candidate
     - Resistors
     - CPU s per simulated us
   * - n2p4f2
     - 517
     - 33.8
   * - n2p8f2
     - 517
     - 27.9
   * - n2p8f4
     - 1,335
     - 74.1
   * - n4p16f4
     - 1,018
     - 59.3
   * - n4p16f8
     - 2,205
     - 133.3

n4p16f4 and n4p16f8 are the li1-strap extractions of commit e4d505f, which
were not drawn again. A 6/24 um pair in twelve fingers, tried before the
study script existed, extracted to 3,741 resistors, and a first transient on
it ran about nine times as long as the same one on the start layout. It was
not timed again with the script.
CI signs off on two cores in about 2,000 to 2,200 s of its 45 minutes,
most of it in these transients, so the layout can afford about a quarter
more cost, not the doubling of four fingers. On the chosen width four
fingers also read lower (75.6% and -27.42 dBm against 76.7% and
-27.72 dBm), so two fingers is the choice for both reasons.

The choice
----------

Each inverter has a 2 um nfet and an 8 um pfet at L = 0.15 um, in two
fingers, with metal1 straps on every stripe, and Cc, Ci and CL stay as the
design note had them. This is the best PCE of the drawn candidates and ties
n3p10 in VOUT at -10 dBm. It loses 0.4 dB of 1 MOhm power against the
design note's 4 um pfet on the same straps. The read level moves by
0.13 dB and no candidate reaches the targets of the read level or the
1 MOhm power, so PCE decides. Stage 2 stays in its deep n-well. The block
grows from 8,102 to 8,461 um2.

Corners, Monte Carlo and re-simulation
--------------------------------------

The chosen sizes went through the whole sign-off, ``signoff run
signoff/rectifier.toml``, on the RC extraction: every corner, 40 mismatch
samples at tt, DRC and LVS. The table compares the worst figure of each row
with the last CI run on the start sizes and li1 straps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Start, li1 straps
     - Chosen
   * - vout_m10dbm (worst corner)
     - at least 0.9 V
     - 1.884 V (cold)
     - 1.918 V (hot)
   * - ripple_m10dbm (worst corner)
     - at most 20 mV
     - 4.30 mV (hot)
     - 6.32 mV (hot)
   * - h2_corners (worst corner)
     - at most -30 dBc
     - -63.9 dBc (ff)
     - -75.3 dBc (cold)
   * - h2_mc (worst of 40)
     - at most -30 dBc
     - -40.0 dBc (sample 39)
     - -42.7 dBc (sample 4)
   * - vout_mc (mean - 3 sigma)
     - at least 0.9 V
     - 1.896 V
     - 1.959 V
   * - pce_peak (tt)
     - at least 25%
     - 71.9%
     - 76.9%
   * - area
     - at most 30,000 um2
     - 8,102 um2
     - 8,461 um2
   * - vstress (stretch, tt)
     - at most 1.98 V
     - 3.09 V
     - 3.03 V
   * - p1v_1meg (stretch, worst corner)
     - at most -23.4 dBm
     - -27.40 dBm (cold)
     - -26.93 dBm (cold)
   * - p_read (project's, worst corner)
     - none
     - -13.82 dBm (cold)
     - -14.00 dBm (cold)
   * - p_write (project's, worst corner)
     - none
     - -11.10 dBm (cold)
     - -11.40 dBm (cold)
   * - rin and cin at -10 dBm (stretch, tt)
     - none
     - 11.1 kOhm, 24.0 fF
     - 10.9 kOhm, 31.1 fF

Every binding row still holds with a wide margin, and VOUT and its
mismatch figure gain 34 to 63 mV. The ripple grows with the output, and the
input capacitance by 7 fF, the gates of the wider pfet. The 1 MOhm power
loses 0.47 dB at its worst corner, the gate loss that the layout study
showed. At tt the level benches give -27.72 dBm (1 MOhm), -14.37 dBm (read)
and -11.62 dBm (write), and the sweep peaks at 76.9% near -10.2 dBm.

Common-centroid pair
--------------------

Everything above was run on the pair drawn AB, with both fingers of an
inverter side by side. That pair puts the centroids of its two inverters
860 nm apart, which the geometry invariants do not allow. It is now drawn
ABBA with one finger in each place, and the pfet row BAAB
(``doc/primitives.rst``). The gate count stays at four and two dummies a
row, so the extraction grows only by two contact columns a row. Each
inverter now has two drain stripes of one gate each, on the edges of three
diffusion islands, so the internal nodes carry more junction than the
shared drain of AB. The sizes are unchanged.

The whole sign-off was run again on the ABBA layout (``signoff run
signoff/rectifier.toml`` on 6 cores, RC extraction).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - AB pair
     - ABBA pair
   * - vout_m10dbm (worst corner)
     - at least 0.9 V
     - 1.918 V (hot)
     - 1.912 V (hot)
   * - ripple_m10dbm (worst corner)
     - at most 20 mV
     - 6.32 mV (hot)
     - 6.27 mV (hot)
   * - h2_corners (worst corner)
     - at most -30 dBc
     - -75.3 dBc (cold)
     - -66.6 dBc (hot)
   * - h2_mc (worst of 40)
     - at most -30 dBc
     - -42.7 dBc (sample 4)
     - -45.2 dBc (sample 11)
   * - vout_mc (mean - 3 sigma)
     - at least 0.9 V
     - 1.959 V
     - 1.955 V
   * - pce_peak (tt)
     - at least 25%
     - 76.9%
     - 77.0%
   * - area
     - at most 30,000 um2
     - 8,461 um2
     - 9,130 um2
   * - p1v_1meg (stretch, worst corner)
     - at most -23.4 dBm
     - -26.93 dBm (cold)
     - -26.98 dBm (cold)
   * - p_read (project's, worst corner)
     - none
     - -14.00 dBm (cold)
     - -14.01 dBm (cold)
   * - p_write (project's, worst corner)
     - none
     - -11.40 dBm (cold)
     - -11.41 dBm (cold)
   * - rin and cin at -10 dBm (stretch, tt)
     - none
     - 10.9 kOhm, 31.1 fF
     - 11.8 kOhm, 38.8 fF

VOUT moves by 6 mV or less and the peak PCE by 0.1 points. Three
figures move more. The input capacitance grows by 7.7 fF, the extra drain
junctions and the longer N1 and N2 wiring. The second harmonic without
mismatch rises to -66.6 dBc, because the two internal nodes no longer see
mirror images of each other's wiring, only equal lengths, and it stays
36 dB inside its row. The area grows by 668 um2, mostly from the three
metal2 track levels that each row now needs.

Targets
-------

The project set itself three targets for the study, on the RC extraction.
None is reached. The trade-off stops each of them as follows.

.. list-table::
   :header-rows: 1

   * - Target
     - Reached
     - What stops it
   * - 1.0 V into 50 kOhm at -15.5 dBm or lower, worst corner
     - -14.00 dBm (cold), -14.37 dBm at tt
     - the switches run in weak to moderate inversion at the read level, where width buys only n Ut ln 2 a doubling; the best schematic variant reads -14.97 dBm at tt
   * - 1.0 V into 1 MOhm at -29 dBm or lower, every corner
     - -27.85 to -26.93 dBm
     - no width on the schematic goes past -28.8 dBm at tt; on the layout the gate loss costs 0.4 dB more at 8 um than at 4 um
   * - peak PCE of 78% or more at tt
     - 76.9%
     - the contact and gate loss of long fingers, and the extraction cost of more fingers; the schematic reaches 79.1% at these sizes

Three layouts were tried toward them: wider pairs in four to eight fingers
with li1 straps (at best 75.7% at -10 dBm, at two to four times the
simulation cost), metal1 straps in two fingers over pfets of 4 to 16 um
(the chosen 8 um is the best), and the chosen sizes in four fingers (75.6%
and 0.3 dB worse at 1 MOhm). The next levers are outside the sizes:
contacting every gate finger at both ends, more licons on the gate bar,
and, for the read level and the 1 MOhm power, switches with a lower
threshold, which the requirements do not allow for the rectifier.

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

The bounding box is 9,129.5 um2 (the ``rectifier.area_um2`` figure of
``signoff run signoff/rectifier.toml`` on the ABBA pair), against the
specification's 30,000 um2.

First look on the extraction
----------------------------

This and the next two sections were run on the design note's sizes, with
the 4 um pfet and li1 straps.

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
