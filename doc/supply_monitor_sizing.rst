Supply monitor
==============

The monitor sits on the rectifier's output and tells the tag when the supply
is high enough to read (1.0 V) and to write (1.6 V). A current-mode
reference on a 1:8 pnp pair gives VREF = 0.6 V, a res_xhigh_po divider
scales VDD so that each tap equals VREF at its level, and two comparators with
hysteresis turn the taps into READ_OK and WRITE_OK. A ready detector holds
both flags low until VREF is up and has had time to settle, whatever the
supply does. The netlist is rendered from ``templates/supply_monitor.spice.j2``
with the sizes of ``amprect.sizing.supply_monitor``, and ``make layout`` draws
the layout (``amprect.blocks.monitor_cells``) and writes both to ``build/``.
``signoff run signoff/supply_monitor.toml`` holds every row to the extracted
layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - the rectifier's VOUT, 0 to 2.0 V
   * - VSS
     - supply
     - ground
   * - READ_OK
     - output
     - high while VDD is above the read level, with about 25 mV of hysteresis
   * - WRITE_OK
     - output
     - high while VDD is above the write level, with about 25 mV of hysteresis

Circuit
-------

Reference
~~~~~~~~~

Three equal pfet_01v8_lvt sources (four 8/4 um fingers each) share one gate.
The first feeds node a, which holds the unit pnp_05v5 and an R2 string to
VSS. The second feeds node b, which holds R1 in series with eight pnps in
parallel and a second R2 string. The third feeds R3, whose top is VREF. An
amplifier with an nfet_01v8_lvt pair (4/16 um) and a pfet_01v8_lvt mirror
holds a and b equal, with b on the diode side so that the common gate rises
with b - a. The pnps are the 3.40 um emitter, which sits about 60 mV lower
than the 0.68 um one at the same current and so leaves the sources their
headroom at VDD = 0.9 V and -40 C.

The loop has two paths from the gate back to the amplifier. The one through
b is negative and passes the mirror's pole. The one through a is positive and
skips it, so with equal node capacitances the positive path wins at high
frequency. Without it the core oscillated at about 500 kHz after a step to
2.0 V at -40 C, in trial decks outside the project. A 0.4 pF MOS capacitor
on a (a_cap) slows that path below the other one. The
sources' own gate area (about 4 pF) is the dominant pole.

Bias
~~~~

The amplifier's tail and the comparators are biased from an nfet_01v8_lvt
diode fed through a 12 MOhm string from VDD, not from the core. In the first
version the tail followed the core current, and on a slow ramp the core
latched into a second state between 0.6 and 0.95 V: a large core current
gave a large tail current, which pulled the amplifier's output down and kept
the sources fully on. A resistor-fed bias has no such loop. Its current
rises with VDD, by hand about 35 nA at 0.9 V and 110 nA at 1.8 V.

Ready detector and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 10 MOhm string pulls node sense up to VDD, and an nfet_01v8_lvt (1/1 um)
with its gate on VREF pulls it down. Sense is therefore high whenever VREF is
below the nfet's threshold, which is a fraction of VREF's design value
(VREF = I R3, so this compares the core current with a fraction of its design
current). While sense is high, a weak nfet (0.42/8 um) pulls the core's gate
down and starts the core. The comparison is continuous: if the core ever
stops, sense rises again and start-up acts again. The release point lies
above the largest VREF of the resistor-only state, so start-up lets go only
once the pnps carry current. By hand that VREF is R3 / R2 times a, or about
0.29 V at -40 C, where a reaches 0.65 V before the pnps conduct.

READY follows sense through a delay. A 10 MOhm string charges a 0.4 pF MOS
capacitor (node delay) and sense empties it at once through an nfet, so
READY rises about 2.8 us (0.69 R C) after VREF has come up and falls as soon
as it drops. In trial decks without the delay, READY rose at -40 C while the
comparators, biased at a few tens of nA, still showed the state from before
the core started, and WRITE_OK was high for 0.4 us after a step to 1.2 V. VREF approaches from above after a
step (the start-up overshoots it), which is the safe side, because a VREF
above its value keeps both flags low.

Flags
~~~~~

The divider (4 MOhm) has the read tap at 0.6 and the write tap at 0.375 of
VDD. Two segments at its foot (160 and 40 kOhm) are shorted by nfets while
their flag is low, so a flag that rises lifts its tap and sets the
hysteresis. Each comparator is an nfet_01v8_lvt pair (4/4 um) with a
pfet_01v8_lvt mirror (4/8 um) and an inverting second stage, and every pMOS of
the reference, the amplifier and the comparators is a pfet_01v8_lvt with L of
at least 0.35 um.

The logic is different. Each flag is NOT(comparator) AND READY, and its
output stage and READY's are driven by a standard pfet_01v8 with lvt nfets
below it. At VSG = 0, 27 C and 0.1 V across it, a 0.42/0.5 um lvt pfet
leaks 19 pA, 120 times an lvt nfet of the same size, and a standard pfet
0.13 fA (``studies/monitor_cases.py leak``). With lvt output pfets both flags
followed VDD below about 0.25 V in the first look at the monitor. A standard pfet keeps the outputs low until VDD is well
above anything the comparators decide. Each output also has an nfet to VSS
driven by sense, and a 4/4 um gate capacitor to VSS that outweighs the
pfet's coupling from a rising VDD.

Sizing
------

``python -m amprect.sizing.supply_monitor`` prints the hand analysis. The kit
figures it uses come from ``studies/monitor_devices.py`` (table in
``studies/monitor_devices.csv``, run with the defaults on two cores).

.. list-table::
   :header-rows: 1

   * - Kit figure
     - Value
   * - pnp_05v5 3.40 um, IS and n at 27 C (fit over 20 to 200 nA)
     - 5.488e-18 A, 1.0135
   * - its VEB slope at 25 and 50 nA, chord from -40 to 85 C
     - -2.229 and -2.168 mV/K
   * - one unit against eight at 50 nA, 27 C
     - 54.73 mV (n kT/q ln 8 gives 54.51 mV)
   * - res_xhigh_po_0p35, per 0.35 um of length and at each end
     - 2,581.6 Ohm and -106.6 Ohm
   * - A_VT of a pair: nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, pfet_01v8
     - 8.46, 14.31, 5.93, 7.95 mV um

Note that ngspice drops the temperature coefficient of res_xhigh_po (the kit
writes its body as a behavioural resistor), so every sign-off run sees a flat
resistor. The core is sized for that.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand figure
     - Drawn
   * - PTAT current in each pnp at 27 C
     - 40 nA
     - 40 nA
   * - R1 (n kT/q ln 8 over the PTAT current)
     - 1.363 MOhm
     - 2 segments of 92.4 um
   * - R2 (cancels the slope of VEB against that of the PTAT term)
     - 16.43 MOhm
     - 18.08 MOhm, 8 segments of 306.4 um
   * - R3 (scales the branch current to VREF = 0.6 V)
     - 8.23 MOhm
     - 8.20 MOhm, 4 segments of 278.0 um
   * - current of each source
     - 73 nA
     -
   * - divider top, middle and bottom
     - 1,600, 1,000 and 1,400 kOhm
     -
   * - read and write hysteresis segments
     - 160 and 40 kOhm
     -

R2 is drawn 10% above its hand figure (R2_TRIM) and R3 0.3% below
(R3_TRIM). The hand analysis takes VEB's slope at a fixed current, while in
the core the pnp current rises with temperature, and VEB is curved by 3.2 mV
over the range. The trim was read from VREF at VDD = 1.8 V at -40, 27 and
85 C at tt. ``studies/monitor_cases.py temperature`` runs that sweep:

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF
     - b - a
   * - tt, -40 C
     - 0.6006 V
     - -0.01 mV
   * - tt, 27 C
     - 0.5997 V
     - 0.02 mV
   * - tt, 85 C
     - 0.5991 V
     - -0.04 mV
   * - ss, 27 C
     - 0.5998 V
     - 0.00 mV
   * - ff, 27 C
     - 0.5997 V
     - 0.04 mV

Each comparator's offset has a sigma of 2.74 mV by hand: 2.12 mV from its
4/4 um pair and 1.74 mV from its 4/8 um mirror, referred to the input by the
ratio of the slope factors (1.55/2.25). On VDD that is 4.6 mV at the read tap
(0.6 of VDD) and 7.3 mV at the write tap (0.375 of VDD).

The current at VDD = 1.8 V with both flags high is, by hand (``quiescent``
in ``amprect.sizing.supply_monitor``, with 0.45 V across the bias diode):

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - three core sources
     - 219 nA
   * - bias diode, amplifier tail and the comparators' tails and sinks
     - 563 nA
   * - sense pull-up
     - 180 nA
   * - divider, both hysteresis segments in
     - 429 nA
   * - in all
     - 1.39 uA

The iq bench read 1.166 uA at tt on the schematic (``signoff run`` at
commit bc20cc7), 16% below the hand figure.

A hand check of the reference's gain to the amplifier's offset: an input
offset Vos moves the PTAT voltage across R1, so VREF moves by about
R3 / R1 Vos, or 6.0 Vos. In the offset study below, +-3.17 mV moved VREF by
-20.9 and +20.7 mV at tt, which is 6.55 Vos.

Layout
------

The layout is assembled from the project's primitives by
``amprect.blocks.assemble``. Parts are stacked in six columns: the resistor
strings (res_array, segment for segment as in the schematic, the two R2
strings as one interleaved ABBA array and the sense and delay strings as one
ABBA array), the two flags, and a MOS column with a_cap, the pnp 1:8 cluster
(3.40 um emitters), the bias mirror, the amplifier's pair and mirror load
(matched_pair and current_mirror), the gate capacitor, the three core sources
in one ABCCBA row, the two comparators and the ready and start-up devices. A
lone logic device sits in one row with three units tied to its source on each
side. Every MOS part has its own closed ring.

Each pin rises to a band of metal 4 tracks above its part, and each band
track runs to its net's vertical metal 3 track in the channel beside the
column. A VSS shield track lies between every two signal tracks of every
channel and band. Without the shields, neighbouring tracks coupled up to
99 fF between signal nets (``signoff extract`` of the layout of commit
3cee245, capacitance only). On a 40 ns step to 2.0 V the coupling lifted VREF
to 0.6 V before the core had started, start-up let go, and the core fell into
a relaxation oscillation (the step bench of ``signoff run
signoff/supply_monitor.toml`` at 3cee245, read in its run folders). With the
shields no two signal nets coupled more than 10.2 fF (``signoff extract`` of
the shielded layout before a_cap was doubled, a working tree between 3cee245
and 1574d22), and the largest couplings left are inside the primitives. Paired
nets are balanced in routed length with stubs, so the four invariants of
``make check-geometry`` hold on supply_monitor, supply_monitor_comparator and
supply_monitor_flag.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - area (sign-off's area_um2, run of the tree of commit 1574d22)
     - 224,140 um2
   * - DRC (KLayout deck and Magic full rules), LVS with sizes, extraction
     - clean; LVS matches 121 devices and 4 ports
   * - wiring to VSS on a, b, e8, gate, VREF and sense (the same extraction
       of the shielded layout before a_cap was doubled)
     - 300, 293, 273, 201, 331 and 340 fF

The extraction carries capacitance only. With wire resistance it held about
54,000 resistors, most of them on VSS, while the monitor's nodes move in
microseconds behind megaohm resistors. a_cap was doubled to 0.8 pF for the
layout, because the wiring on b and e8 otherwise left the loop ringing at
-40 C after a step to 2.0 V.

Testbenches
-----------

Every bench is written by ``python -m amprect.benches`` from a template under
``templates/benches/`` and measured by ``python3 -m amprect.measure`` from its
wrdata files. A flag counts as high where it is above half of VDD. With
VDD at 0 V (the first sample of every transient) no flag counts as high,
because the simulator leaves the flags at about 1e-19 V there.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - thresholds
     - VDD from 0 to 2.0 V in 5 ms and back, 10 us step ceiling
     - read_rise_v, read_fall_v, read_hyst_mv and the same for write;
       vref_v at 1.8 V and vref_hold_pct, the largest departure of VREF
       from it for VDD from 0.9 V up
   * - startup
     - VDD from 0 to 2.0 V in 0.1, 3 and 100 us, each held 30 us
     - first_flag_v, the lowest VDD at which either flag is high in any of
       the three
   * - iq
     - VDD to 1.8 V in 10 us, held to 60 us
     - iq_ua, the mean current over the last 5 us with both flags high
   * - overvoltage
     - VDD to 3.2 V in 10 us, held to 60 us
     - vstress_v, the largest VGS, VGD or VDS of any MOS of the schematic
       over the last 10 us
   * - step
     - a slow ramp to 2.05 V for the reference values of VREF, then 40 ns
       steps from 0 V to 0.9, 1.2, 1.7 and 2.0 V, each held 40 us
     - vref_settle_us, the longest time until VREF stays within 1% of its
       slow-ramp value; early_flags, the flags ever high at a level below
       their own; missing_flags, the flags low at the end of a step above
       their own

``studies/monitor_cases.py ramp`` ran the thresholds bench with 5 ms and
20 ms ramps at the five corners, ss at -40 C and ff at 85 C. No threshold
moved by more than 2.1 mV and no hysteresis by more than 3.0 mV, so the
5 ms ramp is slow enough.

Results after extraction
------------------------

The figures are from ``signoff run signoff/supply_monitor.toml`` on the tree
of commit 1574d22, on six cores. Thresholds and hysteresis are in V and mV.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - cold
     - hot
   * - read_rise (0.8 to 1.2 V)
     - 0.999
     - 0.998
     - 0.999
     - 1.004
     - 0.995
   * - read_hyst (at least 5 mV)
     - 40.4
     - 40.7
     - 40.1
     - 39.2
     - 43.7
   * - write_rise (1.28 to 1.92 V)
     - 1.604
     - 1.604
     - 1.605
     - 1.603
     - 1.602
   * - write_hyst (at least 5 mV)
     - 35.2
     - 38.6
     - 35.4
     - 36.7
     - 33.2
   * - startup_quiet (at least 0.8 V)
     - 1.189
     - 1.196
     - 1.186
     - 1.192
     - 1.191
   * - iq, stretch (at most 2 uA)
     - 1.165
     - 1.156
     - 1.184
     - 1.152
     - 1.175
   * - step_settle (at most 20 us)
     - 24.1
     - 26.5
     - 22.7
     - 24.8
     - 23.8
   * - step_early and step_missing (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Every binding row is met. vref_hold is 0.43% at tt and 0.44% at ss, both at
-40 C. The stretch rows read_accuracy and write_accuracy are met (0.995 to
1.004 V and 1.602 to 1.605 V), read_offset and write_offset are not (47.2
and 76.0 mV), and vstress_3v2 reads 3.2 V. step_settle is missed at every
corner and stays open in ``signoff/pending``.

In trial decks on the extracted netlist (outside the project), VREF settles
after a step in two parts. Start-up takes 3 to 4 us, because the sense node
charges through its 10 MOhm pull-up into about 340 fF of wiring. Then the
loop rings about the final value after the start-up's overshoot, with a
period of 6 to 8 us, and the ringing decays through the last 1% for another
15 to 20 us. These sizings were tried on the extracted netlist with
the devices edited in the netlist text, in trial decks outside the project,
on the step bench at tt (and -40 C and ss where given):

.. list-table::
   :header-rows: 1

   * - Change
     - Settling over the four steps
   * - none (a_cap 0.4 pF)
     - 23.8 to 25.5 us at tt, and at -40 C the 2.0 V step never settled
   * - a_cap 0.8 pF (taken)
     - 17.7 to 23.8 us at tt, 21.2 to 24.7 us at -40 C, 22.3 to 26.4 us at ss
   * - a_cap 1.2 pF
     - 13.3 to 28.0 us at -40 C
   * - a_cap 1.6 pF, on an earlier extraction with the shields
     - 23.3 to 30.4 us at tt
   * - 2 pF more on the gate, on that earlier extraction
     - never within 1% at three of the four steps
   * - 100 to 300 kOhm and 1 to 2 pF in series from the gate to VDD, on that
       earlier extraction
     - 20.6 to 36.0 us
   * - the amplifier's tail current doubled, on the unshielded extraction
       with every coupling between signal nets moved to VSS
     - oscillates at 1.7 and 2.0 V
   * - the sense pull-up halved, on the same
     - 16.6 to 19.8 us, but flags rose early in three steps
   * - start-up current limited by a bias-mirrored nfet, on the same
     - 20.9 to 25.2 us

None met 20 us without breaking another row. A more compact floorplan, with
shorter channels on a, b, e8 and sense, is the next lever.

Results on the schematic
------------------------

The figures are from ``signoff run signoff/supply_monitor.toml`` at commit
bc20cc7, on six cores, with every row held to the schematic before the
layout existed and before a_cap was doubled. Thresholds and hysteresis are in
V and mV.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - cold
     - hot
   * - read_rise (0.8 to 1.2 V)
     - 0.988
     - 0.989
     - 0.987
     - 0.995
     - 0.981
   * - read_hyst (at least 5 mV)
     - 25.3
     - 25.4
     - 26.8
     - 23.1
     - 24.7
   * - write_rise (1.28 to 1.92 V)
     - 1.592
     - 1.593
     - 1.592
     - 1.596
     - 1.590
   * - write_hyst (at least 5 mV)
     - 23.3
     - 24.2
     - 22.5
     - 23.8
     - 24.6
   * - startup_quiet (at least 0.8 V)
     - 1.044
     - 1.044
     - 1.045
     - 1.047
     - 1.042
   * - iq, stretch (at most 2 uA)
     - 1.166
     - 1.159
     - 1.184
     - 1.154
     - 1.177
   * - step_settle (at most 20 us)
     - 12.2
     - 12.7
     - 11.0
     - 13.0
     - 10.8
   * - step_early and step_missing (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The first flag on the fast ramps rises at 1.04 V, above the slow-ramp
threshold, because READY's delay holds it for about 3 us of the 100 us ramp.
vref_hold is 0.50% at tt and 0.51% at ss, both at -40 C, against its 1% row.
The stretch rows read_accuracy and write_accuracy are met at every corner
(0.981 to 0.995 V and 1.590 to 1.596 V).

Crossings
~~~~~~~~~

ss at -40 C and ff at 85 C were run with ``studies/monitor_cases.py ramp``
(thresholds) and ``studies/monitor_cases.py offset`` (which includes both
crossings), on the schematic. The crossings of the extracted layout are in
``doc/crossings.rst``. On the thresholds bench READ_OK rises at 0.994 V (ss, -40 C) and
0.964 V (ff, 85 C), and WRITE_OK at 1.600 and 1.589 V. At ff and 85 C VREF
departs by 3.9% from its 1.8 V value somewhere above VDD = 0.9 V (the
vref_hold figure, whose row runs only at -40 C), and the flags still rise
within 4% of their levels.

Amplifier offset
~~~~~~~~~~~~~~~~

``studies/monitor_cases.py offset`` puts a source in series with the
amplifier's b input of a copy of the netlist and runs the thresholds and step
benches at the five corners and both crossings. Two offsets are run with
both signs: 3 sigma of the input pair (3.17 mV, from A_VT and its 64 um2) and
3 sigma of the pair with the mirror referred to the input (6.82 mV, the
mirror's 2.92 mV sigma scaled by the ratio of the slope factors, 1.55/2.25).

The core started at every corner and offset, and VREF settled within 1% in
8.7 to 13.4 us. With +-3.17 mV every step row held, and READ_OK rose at
0.926 to 1.030 V. With +-6.82 mV VREF moved by about 7%, so the thresholds
moved with it (READ_OK 0.884 to 1.069 V, WRITE_OK 1.465 to 1.718 V). Then
READ_OK rose in the 0.9 V step at ff and 85 C, and WRITE_OK stayed low in the
1.7 V step at every corner. Both follow from the moved threshold and not from
start-up. The resistor-only state did not hold the core at any offset.

Mismatch
~~~~~~~~

Over 40 samples at tt the read threshold has a sigma of 38.3 mV and the write
threshold 61.7 mV, against 10 and 16 mV in the stretch rows. VREF itself has
a sigma of 22.5 mV (3.7%), and the thresholds follow it. By hand the largest
parts are the current ratio of the VREF source to the others (1.26 mV of
threshold sigma on a 128 um2 lvt pfet in weak inversion, n = 2.25, gives
2.2% or 13 mV of VREF), the amplifier's mirror (2.0 mV at the input, times
6.6, or 13 mV) and its pair (1.06 mV, or 7 mV). Together they give 20 mV.

Three other sizings were run with the same 40 samples (``signoff sim`` of
the thresholds bench on copies of the netlist, outside the project):

- the mirror at four times the area (4 x 6/4 um): read sigma 37.7 mV;
- that, with the pair at twice the area: one of the 40 runs stopped on a
  numerical error inside the kit's resistor model;
- that, with the sources at 1.5 times the area: read sigma 31.0 mV.

Reaching 10 mV would take sources about 20 times larger, whose gate
capacitance would slow the loop past the 20 us of the step row, or sources in
strong inversion, which have no headroom at 0.9 V and -40 C. The stretch
rows read_offset and write_offset are therefore left unmet, at 38.3 and
61.7 mV.

Cost
----

``python3 studies/cost.py --spec-only build/signoff/supply_monitor`` on the
run of commit bc20cc7 (six cores) gives the core-seconds of the spec group:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Transients
     - Core-seconds
   * - thresholds, 5 corners, 40 samples and 2 runs at -40 C
     - 47
     - 47
     - 128
   * - step
     - 5
     - 25
     - 21
   * - startup
     - 5
     - 15
     - 15
   * - iq
     - 5
     - 5
     - 5
   * - overvoltage
     - 1
     - 1
     - 1
   * - total
     - 63
     - 93
     - 169

On two cores, ``signoff run signoff/supply_monitor.toml`` on the schematic
took 84 s in ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit
316c5d4, against the monitor's share of 10 minutes. On the extraction the
same spec group took 367 core-seconds (the run of commit 1574d22, six
cores).

Open findings
-------------

- step_settle is missed after extraction (22.7 to 26.5 us against 20 us),
  as above, and stays open in ``signoff/pending``.
- At ss with the passive corners high the extracted monitor's crossing run
  fails on a non-physical simulator solution inside the kit's res_xhigh_po
  model (``doc/crossings.rst``). It is listed in ``signoff/pending``.
- vstress_3v2 (stretch) reads 3.2 V, against 1.98 V. Every inverter and
  every source sees the whole supply, so no sizing can meet it while VDD is
  3.2 V. This waits for the shunt limiter of the next release.
- read_offset and write_offset (stretch) are unmet, as above.
