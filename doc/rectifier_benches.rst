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
the last 8 settled periods on a uniform grid of 64 samples a period (the
time step ceiling is T/64). As a second computation the deck prints the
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
     - Searches A for -10 dBm absorbed, secant on the dB scale from 1.56 V
       (the tt point on the RC extraction, first slope 1.5, steps held to
       3 dB), stepping from any transient whose power has settled and
       stopping at a fully settled one within 0.05 dB
     - 6 transients, 3 us (1 us first, 0.4 us after, and twice the last
       run where A is repeated)
     - vout_v, ripple_mv, h2_dbc, pabs_dbm, pabs_check_dbm, pce_pct, amp_v,
       settle_energy_pct, settle_vout_pct, settle_vmid_pct, transients,
       simulated_us
   * - ``benches/rectifier_zin.sp``
     - The same search for the absorbed power of the row's ``pin_dbm``
       (-20, -15, -10 and -5 dBm), from first guesses of A and VOUT fitted
       to the tt sweep, then the differential input admittance from the
       fundamental of (v(RFP) - v(RFN)) and (i(RFP) - i(RFN)) / 2
     - 8 transients, 4 us
     - rin_ohm, cin_ff (parallel form), pabs_dbm, vout_v
   * - ``benches/rectifier_sweep.sp``
     - Aims A at nine powers from -20.3 to -4.7 dBm, each from the last two
       points, and adds points until -20 and -5 dBm are both covered
     - 12 points, 3 us a point (0.6 us transients)
     - pce_peak_pct, vstress_v, pabs_min_dbm, pabs_max_dbm, points
   * - ``benches/rectifier_sens.sp``
     - Searches A for VOUT = 1.0 V into 1 MOhm with VOUT held, then confirms
       the point in a free run (see below)
     - 8 transients, 20 us
     - p1v_dbm, vout_v, vout_final_v, vout_error_pct, pce_pct, amp_v,
       hold_pct, settle figures, transients, simulated_us
   * - ``benches/rectifier_read.sp``, ``benches/rectifier_write.sp``
     - The same search for 1.0 V (read level) and 1.6 V (write level) into
       50 kOhm
     - 8 transients, 20 us
     - p_read_dbm, p_write_dbm, and the figures of the sens bench

The decks are written by ``python -m amprect.benches`` (``make benches``)
from the templates in ``templates/benches/``, which share the source, the
transient step and the settle tests. CI writes them again into
``build/benches/`` and sign-off holds the committed copies equal to those.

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
sens bench at tt, then one free transient of 30 us at the amplitude it found,
from VOUT = VMID = 0 (``benches/rectifier_sens_free.sp``, written with that
amplitude into ``build/studies/`` and run through ``studies/sens_free.toml``).
The free run must settle within 1% of 1.0 V and absorb within 0.1 dB of the
bench's figure, or the script exits 1. Its run in the session that added the
bench, on the RC extraction, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - sens bench
     - free run from 0 V
   * - A
     - 0.81165 V
     - 0.81165 V
   * - absorbed power
     - -28.133 dBm
     - -28.136 dBm
   * - VOUT
     - 1.0001 V (within 0.5%)
     - 1.00005 V, extrapolated final 1.00006 V
   * - settle tests (energy, VOUT, VMID)
     - passed
     - 7e-6%, 7e-4%, 1.2e-3%

The free run took 11.8 minutes of one core, so it stays outside CI.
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
is not exercised by these tests.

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

The figures below are from ``bash .ci/run`` on a clean clone pinned to two
cores (``taskset -c 0,1``), in the session that moved the sign-off to the
extraction with wire resistance (``parasitics = "rc"``). The run's
``spec/values.csv`` holds every figure, at the five corners and over 40
mismatch samples at tt. ``doc/rectifier_sizing.rst`` compares them with the
extraction with capacitance only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - vout_m10dbm
     - at least 0.9 V
     - 1.884 V
     - cold (1.884 to 1.907 V over the corners)
     - 0.984 V
   * - ripple_m10dbm
     - at most 20 mV
     - 4.30 mV
     - hot
     - 15.7 mV
   * - h2_corners
     - at most -30 dBc
     - -63.9 dBc
     - ff
     - 33.9 dB
   * - h2_mc
     - at most -30 dBc
     - -40.0 dBc
     - tt, sample 39 of 40
     - 10.0 dB
   * - vout_mc
     - mean - 3 sigma at least 0.9 V
     - 1.896 V
     - tt, 40 samples
     - 0.996 V
   * - pce_peak
     - at least 25%
     - 71.9%
     - tt, near -10.5 dBm
     - 46.9 points
   * - area
     - at most 30,000 um2
     - 8,102 um2
     - layout
     - 21,898 um2
   * - vstress (stretch)
     - at most 1.98 V
     - 3.09 V
     - tt, at -4.7 dBm (VOUT across CL)
     - missed, as expected until the shunt limiter exists
   * - p1v_1meg (stretch)
     - at most -23.4 dBm
     - -27.40 dBm
     - cold (-28.34 to -27.40 dBm over the corners)
     - 4.0 dB

The project's own stretch rows give the power at which the tag can read and
write into 50 kOhm:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.0 V into 1 MOhm (p1v_1meg)
     - 1.0 V into 50 kOhm (p_read)
     - 1.6 V into 50 kOhm (p_write)
   * - tt
     - -28.13 dBm
     - -14.21 dBm
     - -11.33 dBm
   * - ss
     - -27.91 dBm
     - -14.01 dBm
     - -11.23 dBm
   * - ff
     - -28.34 dBm
     - -14.41 dBm
     - -11.43 dBm
   * - cold
     - -27.40 dBm
     - -13.82 dBm
     - -11.10 dBm
   * - hot
     - -28.30 dBm
     - -14.47 dBm
     - -11.39 dBm

The sweep's peak is the greatest PCE over its nine points, and its points
nearest the peak lie at -10.5 and -8.3 dBm. The vout bench reads 72.4% at
-10.0 dBm, so the true peak lies a little above the sweep's figure.

Without mismatch the two halves differ only by the wiring, which matches to
0.4 Ohm, so the corner harmonic figures sit near -65 dBc. The mismatch
samples set the harmonic margin. The ripple is 70 to 80% of the
I / (2 f CL) estimate (5.4 mV at 38 uA and 4 pF), because Ci and the
coupling capacitors also feed the output between conduction peaks.

The vout search starts from the amplitude that it found at tt, so it needed
one transient (1.0 us) at 42 of the 45 corners and samples and two (1.4 us)
at the other three, against the 3 us limit. The level benches needed 4 to 7
transients and 4.5 to 7.9 us, except write at hot, which ran its free part
again and took 13.9 us of the 20 us limit.

The input impedance rows are stretch rows measured at tt in the same run:

.. list-table::
   :header-rows: 1

   * - Absorbed
     - Rin (parallel)
     - Cin (parallel)
     - VOUT
   * - -20 dBm
     - 38.7 kOhm
     - 21.3 fF
     - 0.323 V
   * - -15 dBm
     - 17.7 kOhm
     - 22.0 fF
     - 0.865 V
   * - -10 dBm
     - 11.1 kOhm
     - 24.0 fF
     - 1.896 V
   * - -5 dBm
     - 8.6 kOhm
     - 29.4 fF
     - 3.007 V

As a hand check at -10 dBm, 11.14 kOhm in parallel with 24.0 fF is
3.49 kOhm - j5.17 kOhm at 880 MHz. Behind the 376.3 Ohm source at
A = 1.556 V that leaves 1.504 V across the input, and 1/2 V^2 / Rin then
gives 101.5 uW against the 99.3 uW absorbed. The post script finds the same
split (post_fund_share_pct = 102.0), because the block returns about 2% of
the power at the harmonics, which the parallel form of the fundamental
leaves out. The zin search starts from cubics in the absorbed power fitted
through the four points of this extraction, because the first guesses fitted
to the capacitance-only extraction left the -20 dBm point unsettled after
8 transients.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that sign-off applies to a
copy of the project before it rebuilds the layout and netlists. The figures
are from ``signoff run signoff/rectifier.toml -v`` on 8 cores on the final
tree of the RC session, on the RC extraction of each faulted copy.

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
   * - pfet_shrink_h2
     - RFP half pfets of both stages at one eighth of W
     - h2_corners
     - caught at 3 of 5 corners (-26.5 dBc at cold, -29.0 at ff, -29.6 at
       tt), ss reads -30.5 dBc and hot -34.4 dBc
   * - pfet_shrink_vout
     - the same
     - vout_m10dbm
     - listed miss: VOUT 1.698 to 1.764 V
   * - cap_open_h2
     - as cap_open_lvs
     - h2_corners
     - listed miss: -36.5 to -45.0 dBc and VOUT 1.115 to 1.203 V at four
       corners; at tt the search reaches -9.99 dBm but VOUT does not settle
       within the 3 us limit, so that corner gives no figure
   * - cap_open_stage1_h2
     - as cap_open_stage1_lvs
     - h2_corners
     - listed miss: -36.2 to -38.9 dBc, VOUT 1.124 to 1.211 V

One eighth of the 2 um pfet finger is under the kit's least width, so the
pfet_shrink patch narrows both fingers of the RFP inverter to 0.5 um and
ties the gate of the second one to HI. One 0.5 um finger then conducts,
against 4 um in the RFN half. The two rows of each pair keep their columns
in line because the generator widens the column where the diffusion width
changes in both rows.

On the extraction with capacitance only, pfet_shrink_h2 was caught at four
corners (-23.4 to -27.4 dBc) and cap_open_h2 gave a figure at every corner
(-33.8 to -44.0 dBc), so wire resistance takes about 2 dB off the harmonic
of the shrunk pfet. At tt with the open stage 2 Cc, the last two runs at the
same A, of 0.4 and 0.8 us, ended with VOUT averages that do not converge
geometrically, and the cause was not traced.

The misses stay in ``signoff/pending`` with their figures. The block keeps
its margin, and it is not made weaker so that a fault would be caught. An
open coupling capacitor costs about 0.7 V of VOUT, while the second harmonic
of the antenna current stays inside the row at every corner.
