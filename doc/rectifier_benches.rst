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
ended at, with ``uic``, so a floating node (a planted open capacitor, for
example) cannot stop the operating point. Each bench has its own limit on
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
     - Searches A for -10 dBm absorbed, secant on the dB scale from 1.47 V,
       steps held to 3 dB, until within 0.05 dB
     - 6 transients, 3 us (1 us first, 0.4 us after)
     - vout_v, ripple_mv, h2_dbc, pabs_dbm, pabs_check_dbm, pce_pct, amp_v,
       settle_energy_pct, settle_vout_pct, settle_vmid_pct, transients,
       simulated_us
   * - ``benches/rectifier_sweep.sp``
     - Aims A at nine powers from -20.3 to -4.7 dBm, each from the last two
       points, and adds points until -20 and -5 dBm are both covered
     - 12 points, 3 us a point (0.6 us transients)
     - pce_peak_pct, vstress_v, pabs_min_dbm, pabs_max_dbm, points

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
run. On the tt extraction the post script gave 1.93629 V and -9.99984 dBm
against the deck's 1.93629 V and -9.99986 dBm, with the harmonics closing
the gap to 0.0004%.

Results
-------

RESULTS

Planted faults
--------------

FAULTS
