Design review
=============

amprect builds a two-stage differential-drive CMOS rectifier for a UHF tag
front end, with a supply monitor beside it that raises READ_OK and WRITE_OK
when the rectified supply reaches the read level (1.0 V) and the write level
(1.6 V). The table below keeps the outcome of the review of the plan
(*Design review of the architecture*, Findings) against the design in
*amprect architecture*. Each row gives a finding with its failing case, its
severity, the fix or the reason there is none, and the test or run that
covers it.

The reviewers worked on schematic-level decks with ideal capacitors, so every
margin quoted in the failing cases is a margin before layout parasitics. The
project now contains the two-stage rectifier block ``rectifier`` and its
stage cell ``rect_stage`` (layout and netlist, in both body placements), the
primitives they are drawn from (MOS row, cross-coupled pair, cap_mim_m3_1
unit array and guard ring), the first sizing code, the vout, sweep and zin
benches with ``amprect.measure`` as their post script, the sens, read and
write benches that hold VOUT at a level while they search the power, and
``signoff run signoff/rectifier.toml`` with DRC, LVS, extraction with wire
resistance, the specification rows and seven planted fault entries. The
supply monitor has its schematic, its benches and ``signoff run
signoff/supply_monitor.toml`` with every row held to its extracted
layout, and one sample of each primitive is signed off in ``signoff run
signoff/primitives.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 26 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The guard-ring invariant passes when a ring is deleted.
     - With the p+ ring of the stage 1 nfets deleted, a rule that checks only
       the rings it finds has nothing to check and passes, and LVS stays
       clean because the substrate still reaches VSS through the stage 2
       ring. Checked ring by ring on the stage cell, the same rule fails the
       clean layout, because the pfets lie outside the p+ ring.
     - high
     - The rule is held over devices on the flattened block. Every nfet gate
       must lie inside a closed p+ ring and every pfet gate inside a closed
       n+ ring, every tap shape on a ring layer must belong to a closed ring,
       and a cell with MOS devices but no ring fails.
     - ``amprect.verify`` traces the GDS that Magic wrote, and ``make
       check-geometry`` holds the ring rule on every built cell, the
       flattened rectifier included, and fails CI on a miss.
       ``tests/test_verify.py`` edits a Magic-built ABBA cell and must see
       the rule fail on a ring deleted whole
       (test_ring_deleted_whole_fails), a one-grid gap
       (test_ring_with_a_one_grid_gap_fails) and a ring round the left half
       of the pair only (test_ring_round_one_device_of_the_pair_fails), and
       on a cell with gates and no ring (test_cell_with_mos_and_no_ring_fails).
       The fault entry guard_ring_deleted in ``signoff/rectifier.toml``
       (``tests/faults/guard_ring_deleted.patch``) leaves out the stage 1
       nfet ring and runs ``make check-geometry``, which reports the stage 1
       nfet gates outside any closed p+ ring.
   * - 2
     - The monitor cannot reach the read level at -40 C with pfet_01v8.
     - At -40 C the pnp emitter sits at 0.80 V and a pfet_01v8 mirror at
       100 nA and L = 1 um needs 1.0 to 1.08 V of VSG, so the core regulates
       only from 1.3 to 1.4 V and READ_OK first rises above its 0.8 to 1.2 V
       window. The nMOS-input comparators at a 0.6 V common mode keep only
       70 to 90 mV for their tails.
     - high
     - Every pMOS in the reference, its amplifier and the comparators is
       pfet_01v8_lvt (VSG about 0.54 V at -40 C, L at least 0.35 um), and
       the comparator inputs are nfet_01v8_lvt. The core then regulates from
       about 0.92 V at -40 C. The lvt mirrors are drawn about 3.5 times
       larger for matching.
     - The vref_hold row of ``signoff/supply_monitor.toml`` (VREF within 1%
       of its 1.8 V value from VDD = 0.9 V up, at tt and ss at -40 C) and the
       read_rise row at every corner, both on the extracted layout. On the
       tree of commit 1574d22 vref_hold read 0.43 and 0.44%, and READ_OK rose
       at 0.995 to 1.004 V. The pnps are the
       3.40 um emitter, which gave the extra headroom at ss and -40 C
       (``doc/supply_monitor_sizing.rst``).
   * - 3
     - A reference that has not started asserts both flags.
     - A current-mode core can rest with no current and VREF near 0 V. At
       VDD = 0.85 V both taps (0.51 V and 0.32 V) lie above VREF, so any
       biased comparator raises READ_OK and WRITE_OK and the tag could start
       a write at half its supply.
     - medium
     - The core has a start-up circuit. A reference-ready signal (the core
       current, mirrored and compared with a fraction of its design value) is
       ANDed into both flags, and a pull-down holds the flags low from
       VDD = 0 V. Cases 1 and 2 of the second review tighten this.
     - The startup_quiet row (rises of 0.1, 3 and 100 us from 0 V) and the
       thresholds bench (a slow ramp) at every corner, -40 C and 85 C
       included, on the extracted layout. On the tree of commit 1574d22 no
       flag rose below 1.186 V.
   * - 4
     - Stage 2 nfets in the substrate are overstressed at the binding point.
     - With its body at VSS, a stage 2 nfet gate swings about 2.1 V above
       the body at -10 dBm and 3.3 V at -5 dBm, beyond the 1.98 V that a
       thin-oxide device may carry. Inside a stage, VGS, VGD and VDS already
       reach 1.80 to 1.98 V at -5 dBm before extraction.
     - high
     - Stage 2 nfets are placed in an isolated p-well tied to VMID inside a
       deep n-well tied to VOUT. The vstress row names the voltages it takes
       (VGS, VGD and VDS of every MOS, and the voltage across every MiM) and
       stays a stretch row until the shunt limiter of the next release holds
       VOUT down.
     - Stage 2 of the block is drawn from the deep n-well placement of the
       stage (rect_stage_dnw), with its p-well at VMID and its deep n-well
       at VOUT, and passes DRC and LVS in signoff/rectifier.toml. The body
       study in ``doc/rectifier_sizing.rst`` (outside CI, tt, C-only extraction)
       finds the stage 2 gate-to-body voltage at 1.18 V at -10 dBm and
       1.80 V at -4.7 dBm, against 2.15 V and 3.39 V with stage 2 on the
       substrate. Sign-off prints the vstress row of the sweep as a missed
       stretch row at 3.03 V (VOUT across CL near -5 dBm).
   * - 5
     - The pfet-shrink fault never fails the VOUT row, and the harmonic row
       catches it only in stage 1.
     - One stage 1 pfet at one eighth gives VOUT 1.82 to 1.87 V and -25 to
       -29 dBc over the five corners, while one stage 2 pfet gives -32 to
       -43 dBc, which mismatch alone reaches (-40 dBc worst of 22 samples).
       Shrinking the RFP half in both stages still leaves 1.60 V and -25 dBc
       at tt, so the VOUT row misses by more than 0.7 V everywhere.
     - high
     - The patch shrinks the pfets of the RFP half in both stages. The entry
       on the VOUT row stays in as a listed miss with its measured figure,
       because the design is not weakened to catch a fault, and the harmonic
       row is the catch. Note that a listed entry holds the release until it
       is resolved.
     - The fault entries pfet_shrink_h2 and pfet_shrink_vout in
       ``signoff/rectifier.toml`` (``tests/faults/pfet_shrink.patch``), run on
       the extracted netlist at every corner. On the RC extraction of the
       chosen 8 um pfet with the pair drawn AB, the harmonic row caught it
       at hot only (-29.2 dBc). With the pair drawn ABBA it reads -43.1 to
       -31.2 dBc and VOUT 1.851 to 1.885 V, so neither entry catches it
       and both are listed misses in signoff/pending. The fault is now
       caught by no check of the project.
   * - 6
     - The open-capacitor fault is missed by the harmonic row in stage 1.
     - A floating stage 1 Cc top plate gives -34 to -42 dBc with VOUT 1.06
       to 1.48 V, inside the -30 dBc row, and only LVS sees it. A stage 2 Cc
       gives -25 to -32 dBc and is caught at four corners of five, and a
       second set of decks put both placements within 3 dB of the row.
     - high
     - The planted opening is on a stage 2 Cc. The stage 1 placement stays as
       a second entry caught by LVS, listed as a miss on the harmonic row if
       it misses there. Each fault is run on the extracted netlist at every
       corner before its entry is written.
     - The fault entries cap_open_lvs and cap_open_stage1_lvs are caught by
       LVS. The entries cap_open_h2 (stage 2) and cap_open_stage1_h2 on the
       harmonic row are listed misses in signoff/pending. On the RC
       extraction of the chosen sizes with the pair drawn ABBA they read
       -40.9 to -36.4 dBc and -47.6 to -39.1 dBc.
   * - 7
     - The steady-state test accepts an output still far from its final
       value.
     - Requiring VOUT to move less than 0.1% over 20 periods leaves an error
       that grows with the output time constant (1.4 to 4 us at 1 MOhm).
       From 0 V it passed at 4.0 us with VOUT 0.889 V against 0.937 V final
       (PCE 49.9% against 62.7%), from an overshooting .ic at 0.990 V it read
       75%, and the power for 1.0 V read 0.67 dB high. The two-period energy
       test alone passes at 50 kOhm with VOUT at half its final value.
     - medium
     - The final VOUT and VMID are extrapolated from three equally spaced
       period averages, and the last average must lie within 0.1% of that
       value. Power is averaged over the last 8 settled periods, because the
       energy of a single period scatters by up to 2.5% at low power. Each
       bench has its own limit on simulated time (sens 12 us from cold).
     - Both tests run in the vout and sweep benches on every transient, in
       the free run that confirms each point of the sens, read and write
       benches, and again in ``amprect.measure``. ``tests/test_measure.py`` rebuilds the
       two 1 MOhm cases of the review as synthetic waveforms (from 0 V and
       from an overshoot), which
       must not settle, a settled waveform, which must, and cases just past
       the 1% and 0.1% limits.
   * - 8
     - The CI budget for the sens bench is five to nine times low.
     - A true settle at 1 MOhm takes about 10 us a transient, which is about
       26 core-minutes over five corners against the 3 budgeted for sens and
       zin together.
     - medium
     - The budget carries sens at 26 core-minutes, about 70 core-minutes in
       all, or about 35 minutes on 2 cores. The real figure is measured on
       the extraction when the benches land.
     - The sens bench holds VOUT at 1.0 V while it searches, so VMID alone
       settles, and a free run confirms the point. It takes 5 to 7
       transients and 6.7 to 7.9 us of simulated time a corner, about
       2.3 core-minutes, against the 20 us and 8 transients it may use.
       ``bash .ci/run`` on a clean clone pinned to 2 cores (``taskset -c
       0,1``), with every bench on the RC extraction and every fault entry,
       took 1,990 s (spec 1,470 s, faults 459 s, DRC, LVS and extraction
       11 s, tests 32 s), and 2,088 s and 2,219 s for two later commits
       while other runs shared the machine's remaining cores. On the chosen
       sizes of the sizing study (commit 1b83552) the same run took 2,108 s
       (spec 1,582 s, faults 460 s, tests 43 s), with studies running on the
       other six cores. The ABBA pair brought it to 2,888 s (commit
       2a546ce). After the budget work (step ceilings per bench, the vout
       search started from its settled tt state, read and write at tt
       only) the run took 1,447 s on commit a4232bc, with sens at 962 of
       the 1,743 core-seconds of the spec group (``doc/rectifier_benches.rst``,
       Cost).
   * - 9
     - VOUT leaves the monitor's range 0.3 dB above the binding point.
     - VOUT is 1.93 V at -10.0 dBm, 2.00 V at -9.7 dBm and 3.07 V at -5 dBm
       (3.12 V at -40 C), so the monitor's 1.8 V devices can carry up to
       3.1 V while its benches stop at 2.0 V.
     - medium
     - Until the shunt limiter exists, the front end is rated to about
       -9.7 dBm absorbed in both datasheets. That figure holds at 50 kOhm
       only, and case 3 of the second review replaces it. The monitor's bench
       ramps VDD to 3.2 V and prints its largest device voltage as a stretch
       row.
     - The monitor's vstress_3v2 row, run on the extracted layout: 3.2 V against
       1.98 V on the tree of commit 1574d22, because every inverter and source of the
       monitor sees the whole supply. It is a stretch row and stays unmet
       until the limiter of the next release
       (amprect:release2:shunt_limiter). On the RC extraction of the chosen
       sizes VOUT reaches 2.0 V at -9.90 dBm into 50 kOhm at cold
       (``doc/crossings.rst``), so the rating moves to about -9.9 dBm.
   * - 10a
     - The pnp cluster letters were swapped.
     - The 1:8 cluster AAA/ABA/AAA has eight A and one B, the reverse of how
       the letters were named.
     - low
     - A names the eight devices and B the unit.
     - ``pnp_cluster`` in ``amprect.primitives.pnp`` takes AAA/ABA/AAA with
       A the eight and refuses any other pattern (tests/test_res_pnp.py), and
       its sample (sample_pnp) passes DRC and LVS in ``signoff run
       signoff/primitives.toml`` with eight emitters on EA and one on EB.
   * - 10b
     - The area estimate left out Ci.
     - The MiM area estimate did not count Ci.
     - low
     - With Ci and the kit's spacing the capacitors take about 5,100 um2 of
       MiM, well inside the 30,000 um2 limit.
     - The area row of ``signoff run signoff/rectifier.toml`` on the block:
       9,129.5 um2 with Cc, Ci and CL drawn, at the chosen sizes and
       with the pair drawn ABBA.
   * - 10c
     - The fundamental-power check does not close.
     - The power from the fundamental differs from the time integral by the
       power returned at the harmonics (2.3% at -10.2 dBm).
     - low
     - The check adds the harmonic power, and the two must agree within
       0.5%.
     - ``amprect.measure`` prints post_closure_pct and fails above 0.5%
       (tested in ``tests/test_measure.py``). On the tt extraction at
       -10 dBm the harmonics closed the gap to 1.3e-5%.

Second review
-------------

A second review read the plan for the supply monitor (*amprect
architecture*, Supply monitor) and found three more cases, by reading the
plan only. The status column gives the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 44 32 20

   * - Case
     - Failing case
     - Rule for the monitor
     - Status
   * - 1
     - The reference can stick in a resistor-only state. Equal resistors sit
       across both pnp branches of the current-mode core, so until the pnps
       conduct, both amplifier inputs equal I*R at any current and the
       amplifier offset decides where the loop goes. At -40 C this region
       reaches about 0.65 V, 54% of the design current, with VREF near
       0.33 V. If offset pulls the current down and start-up lets go once
       current flows, the core rests at the start-up's release point. READ_OK
       then never rises when the ready fraction lies above that current, and
       rises falsely when it lies below. The corner runs carry no mismatch
       and the monitor's mismatch rows are stretch, so nothing binding sees
       it.
     - Start-up is released only once the pnps carry current, and the ready
       threshold lies above the largest resistor-only current. A binding
       start-up run applies the worst-case amplifier offset of both signs at
       every corner.
     - The sense node releases start-up only above the resistor-only VREF
       (``doc/supply_monitor_sizing.rst``, Ready detector and start-up).
       ``studies/monitor_cases.py offset`` runs the thresholds and step
       benches with 3 sigma of the amplifier's pair (+-3.17 mV) and of the
       pair with its mirror (+-6.82 mV) at tt, ss, ff, -40 C, 85 C and both
       crossings, and the core started in every run. It is a study and not
       a binding run, as the monitor's issue allows.
   * - 2
     - WRITE_OK can rise far too early on a fast ramp, because ready senses
       the core current and not VREF. With 100 nA into VREF's resistor,
       0.6 V needs 6 MOhm, which with 0.5 pF is a 3 us time constant. When
       VDD reaches 1.2 V in 1 us (the rectifier can charge its 4 pF faster),
       ready is high while VREF is still near 0.3 V, and the write tap
       (0.375 of 1.2 V, or 0.45 V) lies above it. WRITE_OK is then high at
       1.2 V where it should stay low up to 1.6 V, while startup_quiet (no
       flag below 0.8 V) and the slow-ramp threshold rows all pass.
     - Both flags are held low until VREF itself has settled. A binding
       fast-ramp row requires WRITE_OK low below 1.28 V at the rectifier's
       fastest rise, including ramps that stop at 1.2 V.
     - READY senses VREF itself and adds a delay, and the flags are held low
       until it rises. The step rows of ``signoff/supply_monitor.toml``
       (step_early: WRITE_OK never high after a 40 ns step to 1.2 V, no flag
       after a step to 0.9 V) hold at every corner on the extracted layout.
       The crossing at ss with the passive corners high fails on a
       non-physical simulator solution (``doc/crossings.rst``), listed in
       signoff/pending.
   * - 3
     - The -9.7 dBm absolute maximum is unsafe at loads lighter than
       50 kOhm, because it comes from VOUT reaching 2.0 V at 50 kOhm. At
       1 MOhm the target is 1.0 V at -23.4 dBm (4.6 uW absorbed, about 22%
       efficient). At the same efficiency 2.0 V into 1 MOhm takes 4 uW out
       and about 18 uW absorbed, which is -17.4 dBm and about 8 dB below the
       published maximum.
     - The absolute maximum is stated as VOUT at most 2.0 V at any load, with
       the external clamp this needs until the limiter exists. Absorbed-power
       limits are given per load, measured at 50 kOhm and 1 MOhm.
     - Open in signoff/pending with the datasheets (amprect:view:datasheet),
       which must state it. Both points are measured on the
       RC extraction of the chosen sizes (``doc/crossings.rst``): VOUT
       reaches 2.0 V at -9.90 to -9.53 dBm absorbed into 50 kOhm and at
       -21.70 to -18.06 dBm into 1 MOhm over the corners, below the
       -17.4 dBm of the case, because the block runs at 26 to 59% there
       rather than 22%.

Third turn
----------

The plan of the next release had one more review turn (*Design review of the
architecture*, Review of the next release). Finding 11 is a fault of the
monitor of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 26 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - READY latches high while the reference is dead after a fast rise.
     - On a 40 ns step of VDD the first-look monitor raised READY within
       14 ns and latched it, while the core's gate sat at VDD and VREF
       decayed to 4 mV (step to 1.0 V) or 40 uV (step to 1.9 V). At 1.0 V
       both flags were high, so WRITE_OK missed its window by 0.28 V. Rises
       of 3 us or faster failed the same way.
     - high
     - READY is the sense node of ``doc/supply_monitor_sizing.rst``, a
       continuous comparison of VREF (the core current times R3) with an
       nfet's threshold, followed by a delay that sense empties at once.
       Start-up acts whenever sense is high, so the core can never rest dead
       with READY high. The ss and -40 C ramp of the first look (READY and
       READ_OK at 1.549 V) is mended by the same change: READ_OK rises at
       0.994 V there.
     - The step bench of ``signoff/supply_monitor.toml`` (40 ns steps from
       0 V to 0.9, 1.2, 1.7 and 2.0 V, each held 40 us) with the rows
       step_settle, step_early and step_missing, at every corner on the
       schematic (commit bc20cc7: VREF settled within 1% in 10.8 to 13.0 us)
       and since then on the extracted layout (tree of commit 1574d22): no
       flag rose early and every flag was high at the end of each step
       above its level, but VREF took 22.7 to 26.5 us, so step_settle is
       open in signoff/pending. With the dip sizes (tree of commit 99879cc)
       it takes 20.4 to 22.6 us, still open. ``studies/monitor_cases.py
       offset`` repeats the steps with the amplifier's offset at +-3 sigma,
       on the sizes before the dip work.

Fourth turn
-----------

The fourth review turn (*Design review of the architecture*, Review of the
release 2 changes) came with two cases of the monitor of this release, found
on the extraction of main at 80879b2. Both are faults of release 1 and are
mended here.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 26 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - dip
     - The flags do not follow a fast fall of VDD.
     - After a 40 ns fall of VDD from 1.8 to 1.3 V at -40 C, VREF sagged to
       0.398 V, READ_OK dropped for 0.63 us and WRITE_OK rose again at
       1.3 V. At the other corners WRITE_OK stayed high 5.6 to 7.0 us after
       that fall, and both flags stayed high 4.7 to 6.1 us after a fall to
       0.6 V (``signoff sim signoff/supply_monitor.toml dip`` on the
       extraction of main at 80879b2, 20 ns ceiling). The core's gate has
       about 200 fF of wiring to VSS against roughly 0.75 pF to VDD, so the fall leaves the sources 22% of the step
       short of gate drive until the amplifier has moved that charge back
       (a trial deck at -40 C outside the project; the 0.75 pF is estimated
       from that 22% and the 201 fF).
     - high
     - The amplifier's tail is 1.5 times the bias diode, so it restores the
       gate sooner, and the comparators' tails were halved to keep the
       quiescent current. a_cap went from 0.8 to 1.0 pF to keep the faster
       loop from ringing, and READY's delay from 2.8 to 5.5 us to wait out
       the deeper swing of VREF after start-up
       (``doc/supply_monitor_sizing.rst``, Supply dips).
     - The dip bench of ``signoff/supply_monitor.toml`` with the rows
       dip_read, dip_write_false, dip_write_release, brownout_release and
       dip_recover at every corner, and the dip bench at the seven crossings
       of ``doc/crossings.rst``, all met. Its measurement is tested in
       ``tests/test_dip_measure.py``. The two stretch rows of 2 us are
       missed (5.3 to 6.9 us and 4.8 to 6.1 us).
   * - root
     - The DC solution of the divider has a false root.
     - At ss with the resistors and capacitors high, the slow ramp of the
       extracted monitor started with the divider taps at 50 to 135 V and
       both flags rose at 0.635 V. The kit's res_xhigh_po body passes
       through zero resistance near 80 V across a segment, so this solution
       is real in the model and not a solver setting.
     - high
     - Every monitor bench sets ``.nodeset`` on the divider and hysteresis
       nodes at 0 V (``templates/benches/_monitor.j2``).
     - ``tests/test_benches.py`` checks the nodeset in every monitor bench.
       On the 80879b2 extraction the crossing reads 0.635 V without it and
       1.000 and 1.605 V with it, and the crossings of this design pass
       every figure but VREF settling (``doc/crossings.rst``).

Crossing at ss and 85 C
-----------------------

A crossing run outside the review, on the extraction of main at 63a82c7,
found one more fault of the monitor.

.. list-table::
   :header-rows: 1
   :widths: 4 14 32 7 26 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss-hot
     - Oscillation after a fast rise at ss, 85 C.
     - After 40 ns steps to 1.95 or 2.0 V, the extracted core oscillated
       and both flags stayed low.
     - high
     - Amplifier pair 8/8 um; READY delay 1.6 pF.
     - step_missing_ss_hot; ss, 85 C crossing.
