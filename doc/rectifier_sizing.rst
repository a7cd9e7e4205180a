Rectifier sizing
================

The rectifier is two cross-coupled stages stacked between VSS and VOUT. Each
stage is fed from RFP and RFN through its own 0.2 pF coupling capacitors (Cc),
and Ci on VMID and CL on VOUT store the output. Each inverter has a 2 um nfet
and an 8 um pfet at L = 0.15 um, both in two fingers, and every drain and
source is strapped with metal1 over its contact stripe. The pair is drawn
ABBA, and stage 2 sits in a deep n-well. The sizes are code in
``amprect.sizing.rectifier``, whose ``size()`` the generators and templates
read. The design note started from a 2/4 um pair, called the start sizes
below.

Hand analysis
-------------

``python -m amprect.sizing.rectifier`` prints the figures below.

=======================================  ==================================
Item                                     Value
=======================================  ==================================
Cc reactance at 880 MHz                  904 Ohm
nfet switch, 2/0.15 um                   278 Ohm
pfet switch, 8/0.15 um                   288 Ohm
load current at 1.8 V                    36.0 uA
CL for 20 mV ripple                      1.02 pF
CL and Ci chosen                         4.00 pF, 3.9 times the minimum
ripple with them                         5.1 mV
available power for -10 dBm absorbed     714 uW
open-circuit amplitude, first guess      1.47 V
Cc unit                                  4 x 4.815 um, 200.1 fF
Ci and CL unit                           20 x 9.815 um, 4.003 pF
=======================================  ==================================

The switch resistances are square-law estimates with 1 V of overdrive and
un Cox of 270 uA/V2 (nfet) and 65 uA/V2 (pfet). With 1.8 V of gate drive and
50 mV across the switch, the kit model at tt gives 405 Ohm for the nfet and
417 Ohm for the pfet (``tests/test_switch_resistance.py`` holds the estimates
to within a factor of 1.7 below these). At the design note's 4 um the pfet
read 861 Ohm, close to the 904 Ohm of Cc, which is why the pfet is the size
that moved.

The first guess for the amplitude assumes that the block absorbs 14% of the
available power A^2 / (8 Rs), as the schematic probe of the architecture did.
The MiM unit sides are solved from the kit's area and perimeter terms
(2 fF/um2 and 0.19 fF/um) and rounded up to the 5 nm grid.

Stage model
~~~~~~~~~~~

The resistances say nothing about leakage, so we work out the trade-off with a
quasi-static model of one stage (``amprect.sizing.stage_model``). N1 and N2
swing as antiphase sines of amplitude a, and each switch follows an EKV-style
law from weak to strong inversion, conducting in either direction, fitted to
the kit model at tt (``python3 studies/switch_fit.py``). For a given a and
load the model finds the node level and the stage rail, and splits the switch
dissipation into forward conduction and current against the rectifying
direction (leakage and reverse conduction). VOUT is twice the stage rail, and
the peak PCE is the best of 40 amplitudes that absorb -20 to -5 dBm.

For the drawn layout the model adds two losses. The diffusion contacts carry
the switch current through 185 Ohm (n) or 585 Ohm (p) per licon, one licon
every 0.34 um of finger. The gates carry the current that charges them
(1.15 fF/um nfet, 0.83 fF/um pfet, from ``studies/gate_charge.sp`` at the
1 MOhm point) through the poly finger, contacted at one end, and then the bar
and its single licon of 152 Ohm. ``python -m amprect.sizing.rectifier
--model`` gives:

=============================================  ===================  ===================  ===================
Figure                                         Start 2/4 um         Chosen 2/8 um        Chosen, drawn
=============================================  ===================  ===================  ===================
VOUT at -10 dBm                                1.942 V              1.972 V              1.948 V
PCE at -10 dBm                                 75.4%                77.8%                75.9%
peak PCE                                       75.6% at -10.7 dBm   78.6% at -11.1 dBm   76.7% at -11.0 dBm
forward, reverse, contact, gate loss (uW)      22.1, 2.5, 0, 0      19.2, 3.0, 0, 0      18.7, 2.7, 2.1, 0.5
1.0 V into 50 kOhm                             -14.64 dBm           -14.76 dBm           -14.67 dBm
1.6 V into 50 kOhm                             -11.61 dBm           -11.79 dBm           -11.69 dBm
1.0 V into 1 MOhm                              -28.69 dBm           -28.69 dBm           -28.21 dBm
reverse over forward charge at 1 MOhm          0.9%                 3.4%                 3.4%
=============================================  ===================  ===================  ===================

The losses are taken at -10 dBm, where forward conduction dominates because
the 38 uA load passes through switches with only a few hundred millivolts of
gate drive. At 1.0 V into 1 MOhm the stage runs with a = 0.34 V, deep in weak
inversion, and a wider switch gains only n Ut ln 2 of drop for each doubling
(27 mV nfet, 41 mV pfet) while its reverse charge grows in proportion. On the
drawn layout the gate loss separates the sizes at 1 MOhm, since the pfet gate
current grows with its width and the poly resistance with its finger length.

``tests/test_stage_model.py`` holds the start-size column to the base row of
``studies/sizing_sweep.csv`` within 3% in VOUT, 3 points in PCE and 1 dB in
each power. Against the RC extraction at tt on the AB pair
(``studies/layout_sizes.csv``) the drawn model reads 73.5% for the start sizes
against 73.5% from the vout bench, and 75.9% and -28.21 dBm for the chosen
sizes against 76.7% and -27.72 dBm.

Over the plane of widths in two fingers the model writes
``studies/sizing_plane.csv`` (``--plane``) and
``studies/sizing_plane_drawn.csv`` (``--plane --drawn``). On the schematic the
nfet wants 3 to 4 um and the pfet 12 to 24 um, where the peak PCE rises to 80
to 83% and the read level improves by 0.3 to 0.4 dB, while the 1 MOhm power
stays within 0.3 dB of -28.7 dBm. Drawn, the PCE at -10 dBm flattens at 75.9%
for 2/8 and 3/12 um and the 1 MOhm power loses 0.7 dB from 2/8 to 2/12 um, so
the drawn optimum is a 2 to 3 um nfet with an 8 um pfet.

Cc, Ci and CL
~~~~~~~~~~~~~

Cc carries no loss in the model. It only sets the source amplitude through its
divider with the node capacitance (about 9 fF of gates at the chosen sizes,
plus the drain junctions), and the schematic sweep absorbs the same power at
0.1, 0.2 and 0.4 pF. Cc stays at the design note's 0.2 pF, and Ci and CL stay
at 4 pF, four times what the 20 mV ripple row needs at 1.8 V into 50 kOhm. The
sixteen Cc units and the 40 store units hold about 4,200 um2 of MiM, under
half of the block's 9,130 um2.

Sizing sweep on the schematic
-----------------------------

``python3 studies/sizing_sweep.py`` runs the project's benches at tt without
mismatch on the schematic netlist of each variant (``signoff sim
studies/sizing.toml ... --schematic``), one run of every variant, 5 at a time
on 6 cores, with the benches as committed with the chosen sizes. Widths and L
are per inverter in um, in two fingers except n6p24f12 (twelve). Cc is in pF,
VOUT in V, PCE in percent and the powers in dBm (1.0 V and 1.6 V into 50 kOhm,
1.0 V into 1 MOhm).

==========  ====  ====  ====  ===  =====  ====  =========  ======  ======  =========
Variant     nfet  pfet  L     Cc   VOUT   PCE   peak PCE   1.0 V   1.6 V   1 MOhm
==========  ====  ====  ====  ===  =====  ====  =========  ======  ======  =========
base        2     4     0.15  0.2  1.938  75.1  75.0       -14.30  -11.47  -28.42
n1          1     4     0.15  0.2  1.931  73.7  73.3       -14.12  -11.33  -28.31
n4          4     4     0.15  0.2  1.911  73.1  73.1       -14.34  -11.41  -28.41
p2          2     2     0.15  0.2  1.838  67.3  67.2       -14.00  -11.02  -28.35
p8          2     8     0.15  0.2  1.986  78.9  79.1       -14.47  -11.73  -28.48
n1p2        1     2     0.15  0.2  1.845  67.9  69.0       -13.91  -11.02  -28.28
n4p8        4     8     0.15  0.2  1.973  77.9  78.3       -14.61  -11.77  -28.55
p16         2     16    0.15  0.2  2.001  79.4  no figure  -14.58  -11.86  -28.49
n4p16       4     16    0.15  0.2  1.997  79.1  82.3       -14.80  -12.00  -28.67
n3p16       3     16    0.15  0.2  2.004  79.5  81.9       -14.73  -11.97  -28.62
n4p24       4     24    0.15  0.2  1.986  78.9  83.4       -14.87  -12.08  -28.69
n4p32       4     32    0.15  0.2  1.979  78.3  83.7       -14.91  -12.11  -28.66
n6p16       6     16    0.15  0.2  1.981  78.2  82.1       -14.84  -12.00  no figure
n6p24       6     24    0.15  0.2  1.974  78.0  83.5       -14.94  -12.10  -28.75
n8p24       8     24    0.15  0.2  1.963  77.1  83.1       -14.97  -12.09  -28.76
n6p24f12    6     24    0.15  0.2  1.975  78.0  no figure  -14.95  -12.10  -28.72
l25         2     4     0.25  0.2  1.842  68.0  70.7       -13.67  -10.95  -27.51
l50         2     4     0.50  0.2  1.698  57.3  65.4       -13.01  -10.33  -26.35
cc100       2     4     0.15  0.1  1.940  75.3  75.2       -14.30  -11.47  -28.42
cc400       2     4     0.15  0.4  1.938  75.1  75.0       -14.30  -11.47  -28.42
==========  ====  ====  ====  ===  =====  ====  =========  ======  ======  =========

The pfet is the weaker switch. Doubling it to 8 um gains about four points of
PCE at -10 dBm and 0.17 dB of read level, and halving it loses eight points,
while the nfet is near its best at 2 to 3 um. A longer channel loses at every
power, even into 1 MOhm, so the on-resistance outweighs the off-state leakage.
Cc moves only the source amplitude (1.048 V against 1.076 V at the read level
for 0.4 and 0.2 pF). Wider switches keep raising the peak PCE, to 83 to 84%
for pfets of 24 to 32 um, but the 1 MOhm power stays between -28.3 and
-28.8 dBm over every width at L = 0.15 um.

Three cells of the table are empty, and ``sizing_sweep.py`` exits 1 for them.
The sweep of p16 and of n6p24f12 stopped at a point near -19 dBm that did not
settle within 3 us, and the free run of the sens bench on n6p16 did not settle
after 6 transients, as in the earlier run of that variant. These are misses of
the study, not of the block.

Layout candidates and the cost of extraction
--------------------------------------------

The schematic's best sizes do not survive the layout in two fingers. ``python3
studies/layout_sizes.py`` draws, extracts with wire resistance
(``studies/layout_sizes.toml``) and runs the vout, sens and read benches at tt
on each candidate. The run in ``studies/layout_sizes.csv`` was made on the AB
pair with metal1 straps and has not been made again on the ABBA pair. There
the drains of the chosen sizes were 100 Ohm (nfet) and 76 Ohm (pfet) from the
Cc top plate (``python3 -m amprect.measure wiring``), and what is left is the
licon itself, 185 Ohm on n and 585 Ohm on p diffusion. Units are as in the
sweep table, and the last two columns are the powers for 1.0 V.

=========  ====  ====  =======  =========  =====  ====  =======  ======
Candidate  nfet  pfet  fingers  resistors  VOUT   PCE   50 kOhm  1 MOhm
=========  ====  ====  =======  =========  =====  ====  =======  ======
n2p4f2     2     4     2        517        1.925  73.5  -14.24   -28.16
n2p6f2     2     6     2        517        1.952  75.9  -14.34   -28.00
n2p8f2     2     8     2        517        1.962  76.7  -14.37   -27.72
n2p8f4     2     8     4        1,335      1.938  75.6  -14.37   -27.42
n2p10f2    2     10    2        517        1.964  76.5  -14.38   -27.32
n3p8f2     3     8     2        517        1.959  76.4  -14.47   -27.71
n3p10f2    3     10    2        517        1.960  76.6  -14.49   -27.35
n3p12f2    3     12    2        517        1.956  76.2  -14.48   -26.91
n4p16f2    4     16    2        517        1.922  74.2  -14.46   -25.78
=========  ====  ====  =======  =========  =====  ====  =======  ======

The 1 MOhm power gets worse as the pfet widens, by 0.16 dB from 4 to 6 um,
0.28 dB from 6 to 8 um and 0.40 dB from 8 to 10 um, and so does the PCE past 8
to 10 um. The drawn stage model (``studies/sizing_plane_drawn.csv``) follows
the same course and is 0.4 to 0.5 dB more hopeful at 1 MOhm.

More fingers would shorten each finger, but the RC extraction grows with the
finger count, because Magic extracts every wire with ``extresist`` at a
threshold of 0 and every finger adds its own network of contacts, well and
poly. ``python3 studies/extraction_cost.py`` timed one fixed 0.2 us transient
on each extraction, one run after another on a loaded machine. It took 33.8
and 27.9 CPU s per simulated us on n2p4f2 and n2p8f2 and 74.1 s on n2p8f4.
CI cannot carry that doubling (Rectifier benches, Cost), and four fingers
also read lower on the chosen width (75.6% and -27.42 dBm against 76.7% and
-27.72 dBm), so two fingers is the choice for both reasons.

The choice
----------

We chose the 2 um nfet and 8 um pfet in two fingers (n2p8f2) with metal1
straps. Among the drawn candidates it has the best PCE at -10 dBm, and it ties
n3p10 in VOUT. It loses 0.4 dB of 1 MOhm power against the design note's 4 um
pfet on the same straps, but the read level moves by only 0.13 dB and no
candidate reaches the read or 1 MOhm targets, so PCE decides. The pair is
drawn ABBA and stage 2 stays in its deep n-well.

The first full sign-off of these sizes was made on the AB pair. Against the
last CI run on the design note's sizes with li1 straps, VOUT and its mismatch
figure gained 34 to 63 mV, the 1 MOhm power lost 0.47 dB at its worst corner
(the gate loss of the layout study), and the input capacitance grew by 7 fF
from the gates of the wider pfet.

Common-centroid pair
~~~~~~~~~~~~~~~~~~~~

The AB pair placed both fingers of an inverter side by side, which put the
centroids of the two inverters 860 nm apart, and the geometry invariants do
not allow that (Primitives and the rectifier stage, Geometry report and
invariants). The pair is now drawn ABBA with one finger in each place, and the
pfet row BAAB, which adds only two contact columns a row to the extraction.
Each inverter has two drain stripes on the edges of three diffusion islands,
so the internal nodes carry more junction than the shared drain of AB. The
whole sign-off was run again on the ABBA layout (``signoff run
signoff/rectifier.toml`` on 6 cores, RC extraction, every corner, 40 mismatch
samples at tt, DRC and LVS):

==================================  ==================  =======================
Row                                 Limit               ABBA pair
==================================  ==================  =======================
vout_m10dbm (worst corner)          at least 0.9 V      1.912 V (hot)
ripple_m10dbm (worst corner)        at most 20 mV       6.27 mV (hot)
h2_corners (worst corner)           at most -30 dBc     -66.6 dBc (hot)
h2_mc (worst of 40)                 at most -30 dBc     -45.2 dBc (sample 11)
vout_mc (mean - 3 sigma)            at least 0.9 V      1.955 V
pce_peak (tt)                       at least 25%        77.0%
area                                at most 30,000 um2  9,130 um2
p1v_1meg (stretch, worst corner)    at most -23.4 dBm   -26.98 dBm (cold)
p_read (project's, worst corner)    none                -14.01 dBm (cold)
p_write (project's, worst corner)   none                -11.41 dBm (cold)
rin and cin at -10 dBm (tt)         none                11.8 kOhm, 38.8 fF
==================================  ==================  =======================

Against the AB pair, VOUT moves by 6 mV or less and the peak PCE by
0.1 points. The input capacitance grows by 7.7 fF from the extra drain
junctions and the longer N1 and N2 wiring. The harmonic without mismatch rises
to -66.6 dBc, still 36 dB inside its row, because N1 and N2 now have wiring of
equal length rather than mirror images. The area grows by 668 um2, mostly for
the three metal2 track levels that each row now needs.

Stage 2 body: deep n-well against the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 2 has its nfets in an isolated p-well at VMID inside a deep n-well at
VOUT. The study behind that was run on the design note's sizes with li1
straps, before the pair was drawn ABBA, on the C-only extraction, and it has
not been run again on the chosen layout. The comparison block has stage 2 on
the substrate (``python -m amprect.build --study stage2_substrate``) and
passes DRC and LVS in ``studies/stage2_substrate.toml``. Both were run at tt
outside CI with the vout bench and the body bench
``benches/rectifier_body.sp`` (``signoff sim studies/stage2_dnwell.toml body``
and the same for the substrate). Gate to body is gate_vmid_v in the deep
n-well and gate_vss_v on the substrate. Both study files keep
``parasitics = "c"`` so that the study can be repeated as it was run.

=============================================  ======================  =========
Figure                                         Deep n-well (as drawn)  Substrate
=============================================  ======================  =========
area                                           8,102 um2               7,920 um2
VOUT at -10 dBm (vout bench)                   1.936 V                 1.944 V
PCE at -10 dBm (vout bench)                    75.0%                   75.7%
worst second harmonic, 40 samples              -37.8 dBc               -39.7 dBc
stage 2 gate to body, A = 1.54 V (-10 dBm)     1.18 V                  2.15 V
stage 2 gate to body, A = 2.54 V (-4.7 dBm)    1.80 V                  3.39 V
=============================================  ======================  =========

On the substrate the stage 2 gates swing 2.15 V above their body at the
binding point and 3.39 V near -5 dBm, past the 1.98 V that a thin-oxide device
may carry. The deep n-well keeps them at 1.18 V and 1.80 V for 182 um2 of
area. The substrate version reads 0.7 points more PCE at -10 dBm, so the body
effect that the architecture expected to cost PCE does not show at this size.
We keep the deep n-well for the device voltage.

Layout
~~~~~~

Stage 2 is placed 5 um above stage 1 so that its deep n-well ring clears the
stage 1 n-well (nwell.7, 4.5 um), and Ci and CL sit 3 um below stage 1. VMID
and VOUT run down the centre line on metal3, 0.9 um either side, to the top
plates of Ci and CL. The bounding box is 9,129.5 um2 (``rectifier.area_um2``
of the ABBA sign-off run).

============  ======  ==============================================================
Port          Layer   Description
============  ======  ==============================================================
RFP, RFN      metal3  balanced RF input, on the straps that join the two stages' Cc bottom plates
VOUT          metal3  rectified output, stage 2 HI and the deep n-well
VSS           metal1  ground, the stage 1 p+ ring and the bottom plates of Ci and CL, and the only substrate tap net
VMID (label)  metal1  stage 1 HI, stage 2 LO and its isolated p-well, and Ci
============  ======  ==============================================================

Targets
-------

The project set itself three targets on the RC extraction, and none is
reached. The figures are from the ABBA sign-off run of commit dd2bb3a.

.. list-table::
   :header-rows: 1

   * - Target
     - Reached
     - What stops it
   * - 1.0 V into 50 kOhm at -15.5 dBm or lower, worst corner
     - -14.01 dBm (cold), -14.38 dBm at tt
     - At the read level the switches run in weak to moderate inversion,
       where width buys only n Ut ln 2 a doubling (best schematic variant
       -14.97 dBm at tt).
   * - 1.0 V into 1 MOhm at -29 dBm or lower, every corner
     - -27.90 to -26.98 dBm
     - No width on the schematic goes past -28.8 dBm at tt. On the layout
       the gate loss costs 0.4 dB more at 8 um than at 4 um.
   * - peak PCE of 78% or more at tt
     - 77.0%
     - The contact and gate loss of long fingers and the extraction cost of
       more fingers (79.1% on the schematic at these sizes).

The next levers are outside the sizes: contacting every gate finger at both
ends, more licons on the gate bar, and, for the read level and the 1 MOhm
power, switches with a lower threshold, which the requirements do not allow
for the rectifier.

Read and write levels at every corner
-------------------------------------

CI runs the project's own read and write rows at tt only. The table is from
``signoff sim studies/levels.toml read`` (and ``write``) on the decks of
commit a668fbf, at all five corners on the RC extraction.

======  ========================  ========================
Corner  1.0 V into 50 kOhm, dBm   1.6 V into 50 kOhm, dBm
======  ========================  ========================
tt      -14.379                   -11.630
ss      -14.191                   -11.530
ff      -14.566                   -11.710
cold    -14.000                   -11.409
hot     -14.562                   -11.584
======  ========================  ========================

Wire resistance
---------------

The comparison below of the C-only and RC extractions of one layout was made
when the sign-off moved to RC, on the design note's sizes with li1 straps and
the AB pair, and it has not been run again on the chosen layout. The C-only
figures are from ``signoff run build/c_only.toml --only spec`` (8 cores), an
uncommitted copy of ``signoff/rectifier.toml`` with ``parasitics = "c"``. The
RC figures are from ``bash .ci/run`` on a clean clone pinned to two cores.

==========================================  ==================  ==============================  ==================  ================
Row (worst case)                            Limit               C only                          RC                  Change
==========================================  ==================  ==============================  ==================  ================
vout_m10dbm (cold)                          at least 0.9 V      1.915 V                         1.884 V             -31 mV
ripple_m10dbm (hot)                         at most 20 mV       3.20 mV                         4.30 mV             +1.1 mV
h2_corners (ff)                             at most -30 dBc     -99.4 dBc                       -63.9 dBc           +35 dB
h2_mc (sample 39 of 40)                     at most -30 dBc     -37.8 dBc                       -40.0 dBc           -2.2 dB
vout_mc (mean - 3 sigma)                    at least 0.9 V      1.927 V                         1.896 V             -31 mV
pce_peak (tt)                               at least 25%        74.5%                           71.9%               -2.6 points
area                                        at most 30,000 um2  8,102 um2                       8,102 um2           none
vstress (stretch, tt)                       at most 1.98 V      3.11 V                          3.09 V              -0.02 V
p1v_1meg (stretch, cold)                    at most -23.4 dBm   -27.69 dBm (ss did not settle)  -27.40 dBm          +0.29 dB
p_read (project's, cold)                    none                -13.91 dBm                      -13.82 dBm          +0.09 dB
p_write (project's, cold)                   none                -11.20 dBm                      -11.10 dBm          +0.10 dB
rin and cin at -10 dBm (stretch, tt)        none                10.7 kOhm, 24.6 fF              11.1 kOhm, 24.0 fF  +0.4 kOhm, -0.6 fF
==========================================  ==================  ==============================  ==================  ================

Every binding row held with a wide margin. VOUT, its mean minus 3 sigma and
the peak PCE moved by more than the search resolves (the 0.05 dB window is
worth about 11 mV of VOUT). ``python3 -m amprect.measure wiring`` put the
li1-strapped nfet drains 201 to 202 Ohm and the pfet drains 255 to 256 Ohm
from the Cc top plates, while the metal routes added less than an ohm. In
series with switches of about 405 Ohm (nfet) and 861 Ohm (pfet) at tt, that
added roughly a third to the conduction loss, which is the 2.6 points of PCE
and the 31 mV of VOUT, and it is why the chosen layout has metal1 straps. The
two halves matched to 0.4 Ohm, so the corner harmonic left the numerical floor
of the C-only netlist (-99 dBc) but stayed 34 dB inside its row. The ripple
rose by 1.1 mV and its worst mismatch sample moved by 2.2 dB, and neither was
traced to a wire by a separate run.
