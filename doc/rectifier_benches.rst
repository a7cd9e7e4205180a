Rectifier benches
=================

The rectifier is measured as a tag would use it: driven from a balanced
376.3 Ohm antenna source and loaded with 50 kOhm. Every figure comes from
the extracted layout, which ``signoff run signoff/rectifier.toml`` simulates
at the five corners of the specification and over 40 mismatch samples at tt.

Source and absorbed power
-------------------------

The source is two sines of amplitude A/2 in antiphase, each through
188.15 Ohm, with the midpoint at VSS. A is the open-circuit amplitude. The
absorbed power is never the source setting. It is the mean of
v(RFP) i(RFP) + v(RFN) i(RFN) with the currents into the block, taken over
the last 8 settled periods on a uniform grid of 64 samples a period. The
time step ceiling is set per bench (see Time step below). As a second
computation the deck prints the
source power less the loss in the two 188.15 Ohm resistors
(``pabs_check_dbm``), which must give the same number.

Steady state
------------

A transient counts as settled only if both tests hold:

* the energy absorbed in the last period differs from the one before by
  less than 1%;
* for VOUT and for VMID, three one-period averages 32 periods apart are
  extrapolated geometrically (Aitken) to a final value, and the last
  average lies within 0.1% of it. Two steps that are both under 1e-5 of the
  level count as settled to the simulator's noise. Averages that do not
  converge geometrically do not settle.

Each transient starts from the .ic of VOUT and VMID that the previous one
ended at. A 1 TOhm shunt on every node (``rshunt``, 2 pA at 2 V against the
36 uA load) keeps the operating point solvable where a node floats, as it
does under a planted open capacitor. Each bench has its own limit on
simulated time, and a run that does not settle within it prints no figure.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Limits
     - Figures
   * - ``benches/rectifier_vout.sp``
     - Searches A for -10 dBm absorbed, secant on the dB scale from
       1.6093 V with VOUT and VMID started at 1.9575 V and 0.9797 V (the
       settled tt point on the RC extraction of the ABBA pair, first slope
       1.5, steps held to 3 dB), stepping from any transient whose power
       has settled and stopping at a fully settled one within 0.05 dB
     - 6 transients, 3 us (0.5 us first, 0.4 us after, and twice the last
       run where A is repeated), step ceiling T/48
     - vout_v, ripple_mv, h2_dbc, pabs_dbm, pabs_check_dbm, pce_pct, amp_v,
       settle_energy_pct, settle_vout_pct, settle_vmid_pct, transients,
       simulated_us
   * - ``benches/rectifier_zin.sp``
     - The same search for the absorbed power of the row's ``pin_dbm``
       (-20, -15, -10 and -5 dBm), from first guesses of A and VOUT fitted
       to the tt sweep, then the differential input admittance from the
       fundamental of (v(RFP) - v(RFN)) and (i(RFP) - i(RFN)) / 2
     - 8 transients, 6 us, step ceiling T/64
     - rin_ohm, cin_ff (parallel form), pabs_dbm, vout_v
   * - ``benches/rectifier_sweep.sp``
     - Aims A at nine powers from -20.3 to -4.7 dBm, each from the last two
       points, and adds points until -20 and -5 dBm are both covered
     - 12 points, 3 us a point (0.6 us transients), step ceiling T/32
     - pce_peak_pct, vstress_v, pabs_min_dbm, pabs_max_dbm, points,
       transients, simulated_us
   * - ``benches/rectifier_sens.sp``
     - Searches A for VOUT = 1.0 V into 1 MOhm with VOUT held, then confirms
       the point in a free run (see below)
     - 8 transients, 20 us, step ceiling T/64
     - p1v_dbm, vout_v, vout_final_v, vout_error_pct, pce_pct, amp_v,
       hold_pct, settle figures, transients, simulated_us
   * - ``benches/rectifier_read.sp``, ``benches/rectifier_write.sp``
     - The same search for 1.0 V (read level) and 1.6 V (write level) into
       50 kOhm, at tt only in CI
     - 8 transients, 20 us, step ceiling T/32
     - p_read_dbm, p_write_dbm, and the figures of the sens bench

The decks are written by ``python -m amprect.benches`` (``make benches``)
from the templates in ``templates/benches/``, which share the source, the
transient step and the settle tests. CI writes them again into
``build/benches/`` and sign-off holds the committed copies equal to those.
Every bench prints ``transients`` and ``simulated_us`` on every exit, a
failed search included, so that ``studies/cost.py`` can price each run.

Time step
---------

Each deck sets its own step ceiling with ``tran tstep tstop tstart tmax``,
while the output grid that the figures and the post script read stays at
T/64. A coarser ceiling costs less in proportion, but ngspice's gear method
damps every capacitor a little (a parallel conductance of about
(omega h)^3 / 8 of its susceptance), and that reads as absorbed power. Where
the input is mostly reactive, at low power or into 1 MOhm, the error becomes
a visible share of what the block really absorbs.

``python3 studies/step_accuracy.py BENCH ...`` renders each bench at its
ceiling and again at T/256, runs both through ``signoff sim
studies/step_accuracy.toml`` at tt and hot on the RC extraction, and holds
the differences to these bounds: absorbed power 0.02 dB (0.05 dB for the
power of a level bench), VOUT 0.1%, ripple 10% and second harmonic 2 dB.
The table is from that script's runs of the decks of commit a668fbf. Its
printout then stopped at the sweep rows, which have no bound, so the
figures were read from its run folders, and the print was mended after. The vout and level benches
search A for their target, so the power they print agrees within the search
window, and the step error shows up in VOUT and A instead.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ceiling
     - Figure
     - tt
     - hot
   * - vout
     - T/48
     - absorbed power, VOUT, ripple, second harmonic
     - +0.002 dB, +0.005%, -1.8%, +1.0 dB
     - +0.003 dB, +0.005%, -2.0%, +0.2 dB
   * - read
     - T/32
     - p_read_dbm, VOUT
     - +0.006 dB, -0.013%
     - +0.004 dB, -0.009%
   * - write
     - T/32
     - p_write_dbm, VOUT
     - +0.005 dB, +0.056%
     - +0.001 dB, -0.006%
   * - zin at -20 dBm
     - T/64
     - VOUT, rin, cin
     - -0.05%, -0.21%, +0.29%
     - -0.07%, -0.18%, +0.30%
   * - sens
     - T/64
     - p1v_dbm
     - +0.108 dB, outside
     - +0.127 dB, outside
   * - sweep
     - T/32
     - pce_peak_pct, vstress_v (no bound set)
     - -0.09%, -0.26%
     - -0.05%, -0.17%

The sens bench misses its bound at the ceiling it has always had. The
figure reads high, so the block looks about 0.1 dB less sensitive than it
is, which is on the safe side of its stretch row and 3.5 dB inside it. In
trial decks made from the sign-off run folders of commit 2a546ce with only
the ceiling changed, sens at hot read +0.090 dB at T/128 and +0.046 dB at
T/192, and T/512 read 0.018 dB below T/256, so T/256 is a fair reference.
T/192 was inside the bound at hot (tt was not run), but it costs three
times as much, which CI cannot carry, so the row stays open in
``signoff/pending`` (amprect:bench:sens). The trapezoidal method has no such damping, but in the
same trial decks it moved VOUT of the vout bench by 0.24% at T/32 and read
sens 0.057 dB high at hot, so every bench keeps gear.

T/32 was tried first for the vout bench, with the same script on the same
decks, and moved its second harmonic at tt by 2.08 dB, so it takes T/48. In
the trial decks T/32 put VOUT of the zin bench 1.0% low at -20 dBm, so zin
keeps T/64. The sweep's figures are taken near -10 dBm, where
T/32 holds.

Level benches
-------------

At 1 MOhm the output settles with a time constant of about 2 us, so a
search that waits for VOUT to settle after every step of A would need tens
of microseconds a corner. The sens, read and write benches therefore hold
VOUT at its target through a switch of 1 kOhm to a DC source, beside the
load. With VOUT held, only VMID moves, with a single time constant (about
0.7 us at 1 MOhm and tt in a trial run), and the rectified current at the target voltage is the load
current plus the mean current into the hold source. The bench extrapolates
that mean current from three one-period averages 0.2 us apart and steps A by
a secant of ln(rectified current) against ln A, kept inside the bracket of
the settled points on either side, until the hold current is within 0.1% of
the load current. A run whose hold current has not settled but lies within
1% of the load current is run again at the same A for twice as long, so that
VMID can settle. Each transient starts from the last one's
state at the stop time, which is a whole number of periods, with .ic on
VOUT, VMID, RFP, RFN and the four N nodes.

The point is then confirmed in one more transient at the same A. It starts
held, so that the restart settles into the hold source, and the switch opens
after 0.6 us. The free part must pass both settle tests, with its averages
0.4 us apart (1.2 us at 1 MOhm, where the free output settles with about
2 us), and VOUT must settle within 0.5% of the target. The absorbed
power is measured over the last 8 periods of that free part, as in the other
benches, and a free part that has not settled is run again twice as long.
The 1 kOhm of the switch matters. In a trial run of the write bench at tt
with a 1 Ohm switch, the hold source carried the ripple current, and opening
the switch moved VOUT by 0.4 mV, which took longer to settle than the free
part lasts. The last 440 periods (0.5 us) of the confirming run are left
out, because in the same trial runs the period averages of VOUT and VMID
drifted by about 1e-5 of their level over the last 0.3 us before the stop
time, whatever that time was, which is the size of the flat-step test.

A restart from .ic alone does not work for the free run. The .ic reaches
only the named node of N1 and N2, and with wire resistance the pieces of
those nets (the Cc top plates among them) start at that node's DC value, so
the Cc charge starts wrong. In a trial run at 1 MOhm that set only VOUT and
VMID, VOUT jumped by 1.6 mV. With the N nodes set as well, free runs
restarted from .ic still failed the settle test at three of the fifteen
corner runs. Neither trial deck is kept.

As a second computation of p1v_dbm, ``python3 studies/sens_free.py`` runs the
sens bench at tt, then one free transient of 60 us at the amplitude it found,
from VOUT = VMID = 0 (``benches/rectifier_sens_free.sp``, written with that
amplitude into ``build/studies/`` and run through ``studies/sens_free.toml``).
The free run must settle within 1% of 1.0 V and absorb within 0.1 dB of the
bench's figure, or the script exits 1. On the chosen sizes it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - sens bench
     - free run from 0 V
   * - A
     - 0.82404 V
     - 0.82404 V
   * - absorbed power
     - -27.717 dBm
     - -27.713 dBm
   * - VOUT
     - 1.0 V (held, then within 0.5% free)
     - 0.99994 V

The 30 us run that served the design note's sizes (-28.133 against
-28.136 dBm) did not settle on the chosen sizes, whose wider gates load the
nodes, so the free run is now 60 us, about 25 minutes of one core, and it
stays outside CI.
``tests/test_sens_free.py`` holds the comparison to its limits with cases
just inside and just past 0.1 dB and 1% in both directions, and fails on a
missing or garbled figure.

On the extraction with capacitance only, which CI does not sign off, the sens
bench is weaker (``signoff sim`` on a copy of the configuration with
``parasitics = "c"``). At tt its search stopped after two held runs with the
hold current at 0.03% of the load, yet the free run settled 0.26% below
1.0 V, and at ss two free runs of 2.8 and 5.6 us did not pass the settle
tests within the 20 us limit. At ff and hot the free runs settled 0.17% and
0.21% low. The held runs end after 0.6 us, and a
VMID that still moves more slowly than the 0.2 us spacing of their averages
can be read as settled. These C-only runs were made before held runs near the
target were lengthened, and were not repeated after that change. On the RC extraction the free runs of the sens, read
and write benches settle within 0.05% of their targets at every corner, but
this is a known weakness of the stop test.

``tests/test_level_bench.py`` runs the sens deck on a toy rectifier
(``tests/cases/toy_rectifier.spice``, a Thevenin source behind 100 kOhm with
resistive inputs) and holds its absorbed power to a hand calculation within
0.02 dB. On the same toy the free run settles 0.4% off the target and passes,
0.6% off either way and fails, and a toy that cannot reach the target ends
the search after 7 transients without a figure. The retry of the free part
is not exercised by these tests. The same toy holds the vout search to the
hand calculation within 0.02 dB, and with 40 pF on its output, which cannot
settle in 3 us, the search must use the whole 3 us and then fail.

The second harmonic is taken on the differential current
(i(RFP) - i(RFN)) / 2, the current that a floating antenna carries, as
20 log10 of the ratio of its 2f and f components over the last 8 periods.
The device voltage figure is the largest of the VGS, VGD and VDS of every
MOS of both stages (every pair of N1, N2, LO and HI), the voltage across
each coupling capacitor (N1 to RFP, N2 to RFN) and across Ci and CL.

Post script
-----------

``python3 -m amprect.measure`` runs after each run of a bench, reads the
last periods that the deck wrote with ``wrdata``, and repeats the figures
independently under names that start with ``post_``: the absorbed power by
the trapezoidal rule, the power from the fundamental 1/2 Re(V1 I1*) by FFT
at each terminal, the sum over all harmonics (which must close the gap to
the time integral within 0.5%), the ripple, the second harmonic, the PCE
and the settle tests. A missing, empty, truncated or garbled file fails the
run. In the tt run of ``signoff run signoff/rectifier.toml`` the post script
gave 1.93559 V and -10.0025 dBm, the same as the deck to the printed
digits, with the harmonics closing the gap to 1.3e-5%.

Both the decks and the post script leave the last period before the stop
time out of every figure (``--skip 1``). In trial runs of a 1 MOhm deck,
which is not kept, that period read the absorbed energy up to 1.3% off while
the periods before it agreed to 1e-6. On the vout bench at tt, leaving it
out took the settle energy figure from 0.006% to 0.0001%.

Results
-------

The figures below are from ``bash .ci/run`` on a clean clone of commit
a4232bc pinned to two cores (the run of the Cost section), at the sizes of
``doc/rectifier_sizing.rst`` (2 um nfet and 8 um pfet, metal1 straps, ABBA
pair), on the extraction with wire resistance. The run's
``spec/values.csv`` holds every figure, at the five corners and over 40
mismatch samples at tt. The ABBA run on 6 cores before the step ceilings
were set (commit dd2bb3a) gave the same worst values to within 5 mV and
0.1 point.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - vout_m10dbm
     - at least 0.9 V
     - 1.917 V
     - hot (1.917 to 1.968 V over the corners)
     - 1.017 V
   * - ripple_m10dbm
     - at most 20 mV
     - 6.25 mV
     - hot
     - 13.8 mV
   * - h2_corners
     - at most -30 dBc
     - -66.6 dBc
     - hot
     - 36.6 dB
   * - h2_mc
     - at most -30 dBc
     - -45.2 dBc
     - tt, sample 11 of 40
     - 15.2 dB
   * - vout_mc
     - mean - 3 sigma at least 0.9 V
     - 1.958 V
     - tt, 40 samples
     - 1.058 V
   * - pce_peak
     - at least 25%
     - 76.9%
     - tt
     - 51.9 points
   * - area
     - at most 30,000 um2
     - 9,130 um2
     - layout
     - 20,870 um2
   * - vstress (stretch)
     - at most 1.98 V
     - 3.03 V
     - tt, near -5 dBm (VOUT across CL)
     - missed, as expected until the shunt limiter exists
   * - p1v_1meg (stretch)
     - at most -23.4 dBm
     - -26.98 dBm
     - cold (-27.91 to -26.98 dBm over the corners)
     - 3.6 dB

The p1v figures read about 0.1 dB high at the sens bench's step (Time step).

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT at -10 dBm
     - 1.0 V into 1 MOhm (p1v_1meg)
   * - tt
     - 1.959 V
     - -27.76 dBm
   * - ss
     - 1.957 V
     - -27.56 dBm
   * - ff
     - 1.950 V
     - -27.91 dBm
   * - cold
     - 1.968 V
     - -26.98 dBm
   * - hot
     - 1.917 V
     - -27.68 dBm

The read and write levels are -14.38 dBm and -11.63 dBm at tt in this run.
Their five-corner table is in ``doc/rectifier_sizing.rst`` (Read and write
levels at every corner).

Without mismatch the two halves differ only by the wiring, so the corner
harmonic figures sit between -66.6 and -70.1 dBc, and the mismatch samples
set the harmonic margin. On the earlier AB pair, whose N1 and N2 wiring
were mirror images, they sat between -75 and -84 dBc. The ripple at tt is
95% of the I / (2 f CL) estimate (5.30 against 5.56 mV at 39 uA and 4 pF).

The vout search starts from the state that it settles to at tt, so it
needed one transient (0.5 us) at 43 of the 45 corners and samples and two
(0.9 us) at ss and ff. The level benches needed 3 to 7 transients and 3.9 to
7.9 us, except sens at hot, which ran its free part again and took
13.4 us of the 20 us limit.

The input impedance rows are stretch rows measured at tt in the same run:

.. list-table::
   :header-rows: 1

   * - Absorbed
     - Rin (parallel)
     - Cin (parallel)
     - VOUT
   * - -20 dBm
     - 43.2 kOhm
     - 35.8 fF
     - 0.322 V
   * - -15 dBm
     - 19.0 kOhm
     - 36.3 fF
     - 0.889 V
   * - -10 dBm
     - 11.8 kOhm
     - 38.8 fF
     - 1.960 V
   * - -5 dBm
     - 8.95 kOhm
     - 47.0 fF
     - 2.956 V

As a hand check at -10 dBm, 11.82 kOhm in parallel with 38.8 fF is
1.59 kOhm - j4.03 kOhm at 880 MHz. Behind the 376.3 Ohm source at
A = 1.610 V that leaves 1.556 V across the input, and 1/2 V^2 / Rin then
gives 102.4 uW against the 100.0 uW absorbed. The post script of the vout
run at tt finds the same split (post_fund_share_pct = 102.1), because the
block returns about 2% of the power at the harmonics, which the parallel
form of the fundamental leaves out. The zin search starts from cubics in
the absorbed power through the four zin points of the ABBA extraction at
tt, so each point took one transient.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that sign-off applies to a
copy of the project before it rebuilds the layout and netlists. The figures
are from the same run as the results above, on the RC extraction of each
faulted copy.

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Must fail
     - Result
   * - mim_spacing
     - MiM unit spacing cut to 0.64 um
     - drc
     - caught (capm.2a)
   * - cap_open_lvs
     - via3 left out between the stage 2 RFP Cc top plate and N1
     - lvs
     - caught
   * - cap_open_stage1_lvs
     - the same in stage 1
     - lvs
     - caught
   * - guard_ring_deleted
     - p+ ring of the stage 1 nfets left out
     - make check-geometry
     - caught (stage 1 nfet gates in no closed p+ ring)
   * - pfet_shrink_h2
     - RFP half pfets of both stages at one eighth of W
     - h2_corners
     - listed miss: -42.8 to -31.1 dBc (worst at hot)
   * - pfet_shrink_vout
     - the same
     - vout_m10dbm
     - listed miss: VOUT 1.855 to 1.878 V
   * - cap_open_h2
     - as cap_open_lvs
     - h2_corners
     - listed miss: -40.9 to -36.3 dBc, VOUT 1.13 to 1.23 V
   * - cap_open_stage1_h2
     - as cap_open_stage1_lvs
     - h2_corners
     - listed miss: -47.5 to -39.1 dBc, VOUT 1.14 to 1.24 V

The pfet_shrink patch draws both fingers of the RFP inverter's pfet (the A
places of the BAAB pfet row) 0.5 um wide instead of 4 um, an eighth of the
RFN half. The diffusion is cut between the places of A and B, so the rows
keep their columns without widening.

On the design note's sizes with li1 straps the harmonic row caught the
shrunk pfet at three corners (-26.5 to -29.6 dBc), and with the 8 um pfet
on the AB pair at hot only (-29.2 dBc). On the ABBA pair it misses by
1.1 dB at hot, so no entry of the project catches this fault now. The
cause of the smaller harmonic was not traced. It is not made stronger by
weakening the design. In the trial decks of the Time step section, a T/32
ceiling moved the faults' harmonics by 0.3 dB or less against T/256 at tt
and hot (pfet_shrink at hot -30.95 against -31.23 dBc), so the step does
not decide these misses.

The open stage 1 Cc at tt settles only in a fifth transient. In the
two-core run of commit a668fbf, whose search stopped at a run that would
pass the 3 us limit, that run gave no figure. The search now runs for what
is left of the limit instead, and in this run it settled at 3.0 us.

The misses stay in ``signoff/pending`` with their figures. The block keeps
its margin, and it is not made weaker so that a fault would be caught. An
open coupling capacitor costs about 0.8 V of VOUT, while the second harmonic
of the antenna current stays inside the row at every corner.

Cost
----

CI must end within 60 minutes on a machine with two cores. The minutes
are shared as follows, each a wall time on two cores:

======================================  =======
Share                                   Minutes
======================================  =======
install, unit tests, build, geometry    5
rectifier sign-off                      25
supply monitor sign-off                 10
primitive samples sign-off              3
views (model check)                     2
next release                            15
======================================  =======

Sign-off runs one ngspice process a core, so on two cores the wall time of
a group is about half its core-seconds. The two-core times below are from
``bash .ci/run`` on clean clones pinned to cores 0 and 1
(``taskset -c 0,1``) with an empty HOME, while other simulations used the
machine's remaining cores.

=====================================  =============  =============  =============
Group                                  2a546ce        a668fbf        a4232bc
=====================================  =============  =============  =============
unit tests                             79 s           78 s           77 s
spec                                   2,224 s        860 s          909 s
faults                                 553 s          367 s          432 s
install, build, geometry, DRC, LVS    32 s           30 s           29 s
CI in all                              2,888 s        1,335 s        1,447 s
=====================================  =============  =============  =============

The first column is the measurement that opened the budget work. The last
two ran the same transients except for one faulted run that now settles
(about 20 s of wall time), and the rest of the difference between them is
the machine. The rectifier's
sign-off therefore takes about 1,350 s of its 1,500 s, and install, tests,
build and the geometry check about 95 s of their 300 s.

``python3 studies/cost.py build/signoff/rectifier`` prints the tables
below from the run folders of a sign-off run: the time of each run from its
command file to the last write of its log, the transients that ngspice
started and the simulated time that each deck prints. They are from the
run of commit a4232bc and are pasted here as the script printed them. A
fault entry's core-seconds are its build and its own sign-off run, which
simulates its five corners one after another.

.. list-table:: Spec group
   :header-rows: 1

   * - Bench
     - Runs
     - Transients
     - Simulated us
     - Core-seconds
     - Longest run, s
   * - read
     - 1
     - 4
     - 4.5
     - 65
     - 65
   * - sens
     - 5
     - 29
     - 42.0
     - 962
     - 318
   * - sweep
     - 1
     - 17
     - 10.2
     - 117
     - 117
   * - vout
     - 45
     - 47
     - 23.3
     - 458
     - 18
   * - write
     - 1
     - 3
     - 3.9
     - 54
     - 54
   * - zin
     - 4
     - 4
     - 4.0
     - 87
     - 22
   * - total
     - 57
     - 104
     - 87.9
     - 1743
     - 

.. list-table:: Fault group
   :header-rows: 1

   * - Entry
     - Runs
     - Transients
     - Simulated us
     - Build, s
     - Core-seconds
   * - cap_open_h2
     - 5
     - 16
     - 6.9
     - 12
     - 161
   * - cap_open_lvs
     - 0
     - 0
     - 0.0
     - 13
     - 14
   * - cap_open_stage1_h2
     - 5
     - 22
     - 11.4
     - 11
     - 257
   * - cap_open_stage1_lvs
     - 0
     - 0
     - 0.0
     - 13
     - 16
   * - guard_ring_deleted
     - 0
     - 0
     - 0.0
     - 11
     - 12
   * - mim_spacing
     - 0
     - 0
     - 0.0
     - 12
     - 19
   * - pfet_shrink_h2
     - 5
     - 13
     - 6.1
     - 11
     - 138
   * - pfet_shrink_vout
     - 5
     - 13
     - 6.1
     - 14
     - 127
   * - total
     - 20
     - 64
     - 30.5
     - 96
     - 745


The spec group fell from 4,460 to 1,743 core-seconds. Each lever and what
it saved, from the per-bench figures of the two runs:

.. list-table::
   :header-rows: 1

   * - Lever
     - Benches
     - Core-seconds before, after
   * - Start the search from the settled tt state of the ABBA extraction
       (it started from the AB pair's and needed three transients), first
       run 0.5 us instead of 1 us, step ceiling T/48 instead of T/64
     - vout, 5 corners and 40 samples
     - 1,814, 458
   * - Read and write at tt only in CI (the project's own rows), with
       ``studies/levels.toml`` for all five corners, and a T/32 ceiling
     - read, write
     - 1,228, 119
   * - First guesses refitted through the four zin points of the ABBA
       extraction (the -20 dBm point needed seven transients)
     - zin
     - 272, 87
   * - Step ceiling T/32 and a first point nearer -20 dBm
     - sweep
     - 234, 117
   * - First guess of A at the middle of the corners (0.86 V)
     - sens
     - 913, 962

The faults fall with the vout bench, because every spec fault runs it at
five corners. Sens is now more than half of the spec group, and it is left
at T/64 because its figure is already outside its accuracy bound there
(Time step). Its hot corner repeated its free run in this run, and the
search of the level benches spends two transients at cold and ss where the
bracket holds the secant 10% inside its ends. Neither was changed here.

