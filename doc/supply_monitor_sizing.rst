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
amplifier with an nfet_01v8_lvt pair (8/8 um) and a pfet_01v8_lvt mirror
holds a and b equal, with b on the diode side so that the common gate rises
with b - a. The pnps are the 3.40 um emitter, which sits about 60 mV lower
than the 0.68 um one at the same current and so leaves the sources their
headroom at VDD = 0.9 V and -40 C.

The pair must keep its tail current running with a and b well below their
operating point. After a fast rise of VDD the start-up overshoots, the
amplifier lifts the gate to within about 0.2 V of VDD, and a and b sink
toward 0.35 V before the loop turns the sources on again. A pair that
cannot carry the tail there has almost no gain, cannot pull the gate (about
4 pF) back down, and leaves the core to start-up, which kicks it into the
next overshoot. At ss and 85 C, with a 4/16 um pair, that repeated every
7 us after a step to 1.95 or 2.0 V (trial decks outside the project on the
extraction of main at 63a82c7). The square pair has the same area, and so
the same offset, at four times the W/L. In weak inversion it carries the
same current with n kT/q ln 4 less gate drive, 56 mV at 27 C with n = 1.55,
and the tail node rises by that much. At tt and 1.8 V the tail node sits at
0.130 V on the extraction of 63a82c7 and at 0.183 V on that of 8838c13,
52 mV higher (trial decks). A wider and shorter pair (16/4 um) lifts the
tail node so far that the amplifier runs out of headroom at VDD = 0.9 V
and -40 C. Drawn and run through sign-off (a working tree, not committed),
it gave a vref_hold of 1.67% at ss against the 1% row.

The loop has two paths from the gate back to the amplifier. The one through
b is negative and passes the mirror's pole. The one through a is positive and
skips it, so with equal node capacitances the positive path wins at high
frequency. Without it the core oscillated at about 500 kHz after a step to
2.0 V at -40 C, in trial decks outside the project. A MOS capacitor on a
(a_cap) slows that path below the other one. It was 0.4 pF on the
schematic, 0.8 pF on the first layout and is 1.0 pF since the dip work. The
sources' own gate area (about 4 pF) is the dominant pole.

Bias
~~~~

The amplifier's tail and the comparators are biased from an nfet_01v8_lvt
diode fed through a 12 MOhm string from VDD, not from the core. In the first
version the tail followed the core current, and on a slow ramp the core
latched into a second state between 0.6 and 0.95 V: a large core current
gave a large tail current, which pulled the amplifier's output down and kept
the sources fully on. A resistor-fed bias has no such loop. Its current
rises with VDD, by hand about 35 nA at 0.9 V and 110 nA at 1.8 V. The diode
is 2/4 um, the amplifier's tail 3/4 um (1.5 times the bias current, drawn as
a BBAABBAABB mirror of 0.5 um units), each comparator's tail 1/8 um (a
quarter) and each second-stage sink 2/4 um (the whole bias current). The
tail's 1.5 and the comparators' quarter come from the dip work below.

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

READY follows sense through a delay. A 10 MOhm string charges a 1.6 pF MOS
capacitor (node delay, four 7/7 um fingers) and sense empties it at once
through an nfet, so READY rises after VREF has come up, by hand 11 us later
(0.69 R C), and falls as soon as it drops. At ss and -40 C on the
extraction READY rises 7.2 us after sense falls (a trial deck outside the
project). In trial decks without the delay, READY
rose at -40 C while the comparators, biased at a few tens of nA, still
showed the state from before the core started, and WRITE_OK was high for
0.4 us after a step to 1.2 V. The start-up overshoots VREF, which keeps both
flags low, but the loop then swings below VREF's final value, and the delay
must outlast that swing and the comparators' recovery from it. The hard
case is a step to 0.9 V at ff and 85 C, where the read tap (0.54 V) lies
only 45 mV below VREF. On the extraction VREF swings down to 0.505 V and
is back above the tap 12.2 us after the step, and the read comparator, at
VDD = 0.9 V, takes a few microseconds more to turn. With the delay at
0.8 pF (a drawn trial of the 8/8 um pair) READY rose 0.6 us after VREF's
return, and the crossings study saw READ_OK high for 2 us. With 1.6 pF
READY rises 4.6 us after it (trial decks outside the project on the
extraction of 8838c13).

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

Supply dips
~~~~~~~~~~~

The rectifier's VOUT can fall in tens of nanoseconds, and the 4 pF storage
capacitor then holds it at the new level. After a 40 ns fall of VDD from 1.8
to 1.3 V, READ_OK must stay high and WRITE_OK must go low, and after a fall
to 0.6 V both flags must go low. The sources' gate is held by the amplifier
alone, so on a fast fall it follows VDD only through its capacitance. On the
extraction of main at 80879b2 (``signoff extract signoff/supply_monitor.toml
supply_monitor``) the gate net carries 201 fF of wiring to VSS and 41.5 fF
to VDD, besides the sources' own gate capacitance to their
well. In a trial deck at -40 C the gate fell by 0.391 V for the 0.5 V fall,
so the sources lost 109 mV of gate drive, the core current nearly stopped
and VREF sagged through R3 and its 330 fF to 0.398 V after 2.2 us. Then the
ready detector saw the core current low and dropped READ_OK for 0.63 us, and
the write comparator saw the 0.49 V tap above VREF and raised WRITE_OK again
at 1.3 V.

The amplifier must move the charge of the gate's wiring to VSS back, about
0.1 pC for the 0.5 V fall, and its tail current sets how long that takes.
The tail is therefore 1.5 times the bias current. To keep the quiescent
current, the comparators' tails were halved (the second-stage sinks carry
no current while the flags are high). The faster loop rang after the steps
at ss, so a_cap went from 0.8 to 1.0 pF (four 6.25/5 um fingers). These
alternatives were run in trial decks outside the project, on the extracted
netlist with devices and capacitors edited in its text, on the dip and step
benches at the five corners:

.. list-table::
   :header-rows: 1

   * - Change
     - Least VREF in the 1.3 V dip
     - Step settling
   * - none (main at 80879b2)
     - 0.398 V at -40 C, READ_OK low 0.63 us
     - 22.7 to 26.5 us
   * - the gate's wiring to VSS moved to VDD
     - 0.521 V at -40 C
     - 26.5 us at -40 C
   * - 1 or 2 pF more from the gate to VDD
     - 0.450 and 0.477 V at -40 C
     - 37.7 us at -40 C with 2 pF
   * - the kick nfet next to the sources (201 to 157 fF on the gate),
       tail 1.5 times
     - 0.466 to 0.481 V
     - 21.2 to 35.4 us (rings at 85 C)
   * - tail twice the bias
     - 0.446 to 0.474 V
     - 21.0 to 40.0 us, flags missing at ss
   * - tail 1.5 times, comparator tails halved, a_cap 0.8 pF (drawn and
       run through sign-off)
     - 0.434 to 0.452 V
     - 20.9 to 30.2 us (rings at ss)
   * - that with a_cap 1.2 pF (drawn and run through sign-off and the
       crossings)
     - 0.440 to 0.457 V
     - 20.6 to 22.4 us, but two flags early at ff and 85 C
   * - that with a_cap 1.0 pF (taken)
     - 0.437 to 0.455 V
     - 20.4 to 22.6 us

Moving the gate's wiring from VSS to VDD removes the cause, but it needs a
VDD shield beside every gate track, which the assembler does not draw, and
it made the settling longer. Added gate capacitance slows the slew after
start-up. More capacitance from VREF to VSS filters the sag (0.2, 0.4 and
0.8 pF gave a least VREF of 0.44 to 0.51 V with the old amplifier and 0.47
to 0.54 V with the taken one) but lengthens step settling to 26 to 40 us,
in the same trial decks. With the 8/8 um amplifier pair of the present
sizes the least VREF in the dip is 0.454 V at -40 C and at most 0.464 V
elsewhere (Results after extraction).

A fall to 0.6 V stops the core. The flags then fall once VREF has decayed
below the ready detector's threshold through R3 and its wiring and the sense
node has charged through its 10 MOhm pull-up, 4.6 to 5.9 us in all. The
stretch rows of 2 us for both releases would need a faster path than the
sense node, and are not met. By hand
at -40 C, VREF falls from 0.6 to about 0.4 V in 8.2 MOhm x 0.33 pF x
ln(0.6/0.4), or 1.1 us, and sense then rises to about 0.45 V, where the
hold nfets pull the flags down, from
a 0.6 V supply in 10 MOhm x 0.35 pF x ln(0.6/0.15), or 4.9 us. The 6.0 us
sum was within 3% of the 6.15 us that the bench read there with the
4/16 um pair (5.88 us with the 8/8 um pair). The other dip
figures were read again, sample by sample, with a short script outside the
project on the -40 C run of the 80879b2 extraction: READ_OK low from 4.30
to 4.94 us and WRITE_OK last low at 6.58 us, against 0.634 us and 5.58 us
after the fall at 1.00 us from ``amprect.measure dip``.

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
   * - area (sign-off's area_um2, run of the tree of commit 8838c13)
     - 209,399 um2
   * - DRC (KLayout deck and Magic full rules), LVS with sizes, extraction
       (the same run)
     - clean; netgen matches the circuits uniquely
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

Every bench sets ``.nodeset`` on tap_read, tap_write, hyst_read and
hyst_write at 0 V. The kit's res_xhigh_po falls to zero resistance near
80 V across a segment, and without the nodeset the operating point at ss
with the resistors high landed on a false root with the taps near 84 and
135 V (``doc/crossings.rst``). The dip bench's 50 ns ceiling reads its
figures within 10 ns of the same deck at 5 ns, at -40 C on this extraction
and on that of main at 80879b2 (trial decks outside the project).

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
   * - dip
     - from the operating point at 1.8 V, a 40 ns fall to 1.3 V held 20 us
       and a 40 ns return, then 40 us; the same to 0.6 V held 10 us;
       50 ns step ceiling
     - read_low_us, the time READ_OK is low from the start of the fall to
       40 us after the return; write_false_rises, WRITE_OK's rising edges
       below 1.6 V up to the return; write_release_us and
       brownout_release_us, from the start of the fall until WRITE_OK (or
       both flags) is low for good; missing_flags, the flags low 40 us
       after either return; vref_dip_v, the least VREF in the 1.3 V dip

``studies/monitor_cases.py ramp`` ran the thresholds bench with 5 ms and
20 ms ramps on the schematic, at the five corners, ss at -40 C and ff at
85 C. There no threshold moved by more than 2.1 mV and no hysteresis by more
than 3.0 mV. On the extracted layout the comparators lag more, and a slower
ramp gives a smaller hysteresis.

Results after extraction
------------------------

The figures are from ``signoff run signoff/supply_monitor.toml`` on the tree
of commit 8838c13, on all eight cores. Thresholds and hysteresis are in V
and mV.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - cold
     - hot
   * - read_rise (0.8 to 1.2 V)
     - 1.001
     - 0.998
     - 1.003
     - 1.006
     - 0.999
   * - read_hyst (at least 5 mV)
     - 48.1
     - 47.6
     - 47.8
     - 46.2
     - 44.9
   * - write_rise (1.28 to 1.92 V)
     - 1.606
     - 1.605
     - 1.610
     - 1.606
     - 1.610
   * - write_hyst (at least 5 mV)
     - 40.9
     - 43.9
     - 40.9
     - 43.3
     - 43.7
   * - startup_quiet (at least 0.8 V)
     - 1.174
     - 1.163
     - 1.183
     - 1.171
     - 1.187
   * - iq, stretch (at most 2 uA)
     - 1.179
     - 1.168
     - 1.218
     - 1.163
     - 1.209
   * - step_settle (at most 20 us)
     - 20.2
     - 22.8
     - 18.8
     - 22.5
     - 20.0
   * - step_early and step_missing (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - dip_read (0 us)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dip_write_false (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dip_write_release (at most 10 us, stretch 2 us)
     - 5.72
     - 6.53
     - 4.98
     - 6.26
     - 5.54
   * - brownout_release (at most 10 us, stretch 2 us)
     - 4.86
     - 5.09
     - 4.71
     - 5.88
     - 4.62
   * - dip_recover (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - least VREF in the 1.3 V dip
     - 0.460
     - 0.456
     - 0.464
     - 0.454
     - 0.463

Every binding row is met but step_settle, read_sigma and write_sigma, which
stay open in ``signoff/pending``, and start_early_mc, whose bench is not
built yet. step_settle is met only at ff. step_missing_ss_hot, the steps at
ss and 85 C, reads 0. vref_hold is 0.51% at tt and 0.38% at ss, both at
-40 C. read_accuracy and write_accuracy are met (0.998 to 1.006 V and
1.605 to 1.610 V). read_offset and write_offset are not (44.7 and 68.3 mV
sigma), nor are the two dip stretch rows of 2 us and vstress_3v2 (3.2 V).

Against the run of commit 99879cc, before the amplifier pair went from
4/16 to 8/8 um and READY's delay capacitor from 0.8 to 1.6 pF, the dips
improved at every corner (WRITE_OK released 0.3 to 1.0 us sooner, the least
VREF 9 to 26 mV higher). These figures moved the other way, all inside their
rows: step_settle by 1.0 us at ss and 2.1 us at cold, the hysteresis by up
to 2.7 mV (44.9 mV at hot), startup_quiet by up to 10 mV, and iq by 11 to
41 nA. iq's window (55 to 60 us) still sees the delay node charging through
its 10 MOhm. From 195 to 200 us the supply current is 1.166, 1.186 and
1.184 uA at tt, ff and 85 C, the same as with 0.8 pF on the 8/8 um pair
(trial decks outside the project on the extractions of both). vstress_3v2
reads 3.2 V in this run, whose overvoltage deck still lacked the two added
delay-capacitor fingers, and 3.2 V again in the two-core run of commit
93843fc, with the deck written for these sizes (Cost).

Attempts on step_settle
~~~~~~~~~~~~~~~~~~~~~~~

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
   * - a_cap 0.8 pF (taken then)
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

None met 20 us without breaking another row. The dip work added three drawn
attempts with the amplifier's tail at 1.5 times the bias (Supply dips):
a_cap 0.8 pF gave 20.9 to 30.2 us, 1.2 pF gave 20.6 to 22.4 us with two
early flags at ff and 85 C, and 1.0 pF, taken, gave 20.4 to 22.6 us with
the 4/16 um pair. The 8/8 um pair and the 1.6 pF delay give 18.8 to
22.8 us (Results after extraction). The settling is set by the slew of the gate back
from start-up, which pulls it far below its operating point while VREF
still lags the core current through R3 and its wiring. The kick nfet was
then varied on the 4/16 um sizes in trial decks outside the project (step
bench, five corners): L of 2, 4 and 16 um gave 19.2 to 23.0, 19.7 to 22.0
and 21.3 to 24.2 us against 20.4 to 22.6 us at 8 um, and an lvt kick of 8
and 16 um gave 19.1 to 21.4 and 20.0 to 22.2 us, so no kick alone meets
20 us at every corner. Halving the wiring capacitance to VSS on VREF or on
sense in the same decks gave 22.5 to 24.0 us (and a deeper dip, to 0.384 V)
and 18.6 to 22.1 us. A start-up that lets go on the core current itself,
rather than on VREF, and a more compact floorplan with shorter channels on
a, b, e8 and sense are the next levers.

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

On the sizes before the dip work the core started at every corner and
offset, and VREF settled within 1% in 8.7 to 13.4 us. With +-3.17 mV every
step row held, and READ_OK rose at 0.926 to 1.030 V. With +-6.82 mV VREF
moved by about 7%, so the thresholds moved with it (READ_OK 0.884 to
1.069 V, WRITE_OK 1.465 to 1.718 V). Then READ_OK rose in the 0.9 V step at
ff and 85 C, and WRITE_OK stayed low in the 1.7 V step at every corner.
Both follow from the moved threshold and not from start-up. The
resistor-only state did not hold the core at any offset.

On the present sizes (``python3 studies/monitor_cases.py offset -j 6`` on
the schematic of the tree of commit 8838c13, 8/8 um pair, READY's delay at
1.6 pF) the core started in every case and VREF settled in 9.0 to 16.7 us.
READ_OK rose at 0.946 to 1.032 V with +-3.17 mV and at 0.849 to 1.070 V
with +-6.82 mV. With -6.82 mV WRITE_OK stayed low in the 1.7 V step at
every corner, because the threshold has moved to 1.71 to 1.72 V. READ_OK
rose in the 0.9 V step at ff (27 C) at every offset, at 85 C (tt) with
+3.17 and +6.82 mV, and at ff and 85 C with +6.82 mV. On the schematic the
start-up swings VREF far lower than on the extraction (0.876 V and then
0.400 V at ff with +3.17 mV), so READY, 9 us after the step, still finds
VREF below the read tap. The sizes of commit 99879cc (4/16 um pair, READY
at 0.8 pF) showed the same early READ_OK at ff and 85 C at every offset and
none at ff or at 85 C. No row holds this case, and on the extraction the
0.9 V step at ff, at 85 C and at ff and 85 C raises no flag (the run under
Results after extraction and ``doc/crossings.rst``). It is listed here and
not mended. start_early_mc, whose bench is not built yet, will hold the
same start-up over 40 mismatch samples at ff and 85 C.

Mismatch
~~~~~~~~

On the extraction the read threshold has a sigma of 44.7 mV and the write
threshold 68.3 mV over the 40 samples at tt (the run under Results after
extraction), against the binding 25 and 40 mV of read_sigma and
write_sigma. Both rows stay open for the monitor's mismatch redesign. The
paragraphs below are on the schematic of commit 316c5d4, with the 4/16 um pair.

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
cores). With the dip bench it took 385 core-seconds on the tree of commit
99879cc (four of eight cores): thresholds 251, step 45, dip 43, startup 33,
iq 11 and overvoltage 3. On two cores the whole ``signoff run
signoff/supply_monitor.toml`` took 183 s in ``taskset -c 0,1 bash .ci/run``
on a clean clone of commit b40144e, against the monitor's share of
4 minutes. The same run on commit 0b5ba25, with the dip bench at a 20 ns
ceiling, took 228 s. With the step bench also run at ss and 85 C the spec
group took 473 core-seconds on the tree of commit 8838c13 (eight cores):
thresholds 308, step 53, dip 51, startup 48, iq 11 and overvoltage 2. On
two cores the whole ``signoff run signoff/supply_monitor.toml`` took 260 s
in ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 93843fc,
against the monitor's share of 5 minutes, and its spec group 496
core-seconds.

Open findings
-------------

- step_settle is missed after extraction at tt, ss, cold and hot (18.8 to
  22.8 us against 20 us), as above, and stays open in ``signoff/pending``.
- read_sigma and write_sigma are missed (44.7 and 68.3 mV against 25 and
  40 mV) and stay open until the monitor's mismatch redesign.
- start_early_mc has no bench yet and stays open in ``signoff/pending``.
- The dip stretch rows of 2 us are missed (WRITE_OK released in 5.0 to
  6.5 us, both flags in 4.6 to 5.9 us after a fall to 0.6 V).
- On the schematic the offset study shows READ_OK high in the 0.9 V step
  at ff, at 85 C and at ff and 85 C (Amplifier offset, above). No row holds
  it, and the extraction shows none.
- vstress_3v2 (stretch) reads 3.2 V, against 1.98 V. Every inverter and
  every source sees the whole supply, so no sizing can meet it while VDD is
  3.2 V. This waits for the shunt limiter of the next release.
- read_offset and write_offset (stretch) are unmet, as above.
