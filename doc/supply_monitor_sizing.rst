Supply monitor sizing
=====================

The monitor is a current-mode reference, a divider and two comparators, all
on the schematic so far. Its netlist is rendered from
``templates/supply_monitor.spice.j2`` with the sizes of
``amprect.sizing.supply_monitor``. It has no benches, sign-off configuration
or layout yet, and the items of the supply monitor stay open in
``signoff/pending`` (supply_monitor:*).

Circuit
-------

Four equal pfet_01v8_lvt sources (2/4 um) feed the unit pnp_05v5 (node a),
the R1 string into eight pnps in parallel (node b), the R3 string (VREF) and
the bias diode of the nfet sinks. Each of a and b also has an R2 string to
VSS. An amplifier with an nfet_01v8_lvt pair and a pfet_01v8_lvt mirror
holds a and b equal, with b on the diode side, so that its output (the
sources' common gate) rises with b - a.

At power-up the kick node follows VDD through a MOS capacitor, and a weak
pfet (0.42/20 um) holds it high while READY is low. Kick pulls the sources'
gate down until VREF turns on a weak lvt nfet (0.42/8 um) that pulls kick
low. READY is the inverse of kick, and it then switches the weak pfet off.
READY is ANDed into both flags, and an lvt nfet on each flag, driven by
kick, pulls it low while the reference is not ready.

The divider (4 MOhm, res_xhigh_po 0.35 um segments) has a read tap at 0.6
and a write tap at 0.375 of VDD. Two segments at its foot (160 and 40 kOhm)
are shorted by nfets while their flag is low, so a flag that goes high
raises its tap and sets the hysteresis. Each comparator is an nfet_01v8_lvt
pair with a pfet_01v8_lvt mirror and an inverting second stage.

Hand analysis
-------------

``python -m amprect.sizing.supply_monitor`` prints the figures below. The
PTAT current is 50 nA in each pnp, and R2 / R1 cancels the slope of VEB
against that of the PTAT term, from a VEB slope of -1.75 mV/K that is a
textbook estimate and not yet fitted to the kit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - PTAT voltage (n Vt ln 8 at 27 C)
     - 55.3 mV
   * - VEB of the unit pnp at 50 nA
     - 0.644 V
   * - R1, R2, R3
     - 1.106, 10.51, 5.39 MOhm
   * - current of each source
     - 111 nA
   * - divider top, middle, bottom
     - 1,600, 1,000, 1,400 kOhm
   * - read and write hysteresis segments
     - 160 and 40 kOhm

First look on the schematic
---------------------------

``studies/supply_monitor_ramp.sp`` ramps VDD from 0 to 2.0 V and back at
1 V/ms. It was run with ngspice outside CI on the kit's tt, ss and ff
libraries at the temperatures below, without mismatch, on copies of the
deck with the library corner and ``.temp`` edited (before its models moved
to ``models.spice``). The thresholds are
the VDD at which a flag crosses 0.4 V after VDD has passed 0.5 V, and the
quiescent current is read at VDD = 1.8 V on the way up.

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - READ_OK rise, fall
     - WRITE_OK rise, fall
     - VREF at 1.8 V
     - READY at
     - Current at 1.8 V
   * - tt, 27 C
     - 1.026, 0.999 V
     - 1.637, 1.616 V
     - 0.613 V
     - 0.686 V
     - 1.23 uA
   * - ss, 27 C
     - 1.028, 1.004 V
     - 1.645, 1.621 V
     - 0.615 V
     - 0.809 V
     - 1.22 uA
   * - ff, 27 C
     - 1.020, 0.997 V
     - 1.636, 1.611 V
     - 0.610 V
     - 0.578 V
     - 1.60 uA
   * - tt, -40 C
     - 1.044, 1.019 V
     - 1.655, 1.631 V
     - 0.618 V
     - 0.891 V
     - 1.10 uA
   * - tt, 85 C
     - 1.011, 0.986 V
     - 1.623, 1.601 V
     - 0.605 V
     - 0.543 V
     - 1.55 uA
   * - ss, -40 C
     - 1.549, 0.400 V
     - 1.658, 1.634 V
     - 0.620 V
     - 1.549 V
     - 1.10 uA
   * - ff, 85 C
     - 1.023, 1.000 V
     - 1.654, 1.636 V
     - 0.602 V
     - 0.439 V
     - 3.60 uA

At the five corners of the specification both flags rise inside their
binding windows and inside the 5% of the stretch rows, with 21 to 27 mV of
hysteresis.

Open findings
-------------

- At ss and -40 C READY rises only at 1.55 V, and on the way down READ_OK
  stays high to 0.4 V. The cause was not traced. READY does not fall again
  once it has risen, so a VREF that drops below the regulation range would
  leave the flag high. At tt and -40 C VREF is still 47 mV under its final
  value at VDD = 0.9 V. The ready signal must compare the core current with
  a fraction of its design value all the time, not latch.
- Below about 0.25 V every device is in deep subthreshold and both flags
  follow VDD, so a flag is above VDD / 2 there. No device on the flag holds
  it low so far down.
- The quiescent current at ff and 85 C is 3.6 uA, above the 2 uA of the iq
  stretch row.
- Not run yet: the fast ramp of the startup_quiet row, the overvoltage
  bench at 3.2 V, the VREF hold bench, mismatch, and the amplifier offset
  case of the start-up.
