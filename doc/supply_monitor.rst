Supply monitor datasheet
========================

``supply_monitor`` sits on the rectifier's VOUT and tells the tag logic when
the supply has reached the read level (1.0 V) and the write level (1.6 V). A
current-mode bandgap on a 1:8 pnp_05v5 cluster gives VREF = 0.6 V, a 4 MOhm
res_xhigh_po divider scales VDD so that each tap equals VREF at its level,
and two comparators with hysteresis drive READ_OK and WRITE_OK. A
reference-ready signal is ANDed into both flags, so neither flag is asserted
before the reference is up. The layout takes 209,399 um2 (sign-off's
area_um2 in the run named under Specification).

Ports
-----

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
     - high while VDD is above the read threshold
   * - WRITE_OK
     - output
     - high while VDD is above the write threshold

Operation
---------

On a ramp of VDD from 0 to 2.0 V in 5 ms and back, READ_OK rises at the
read threshold and falls again at that threshold less the hysteresis, and
WRITE_OK does the same at the write threshold. The hysteresis comes from two
segments at the foot of the divider that are shorted while their flag is
low. The comparators lag the ramp, so on a slower ramp the hysteresis is
smaller, down to the divider's own of about 25 mV. A flag counts as high
above half of VDD. The figures on the extracted layout, at tt unless a row
says otherwise, are from the sign-off run named under Specification:

.. list-table::
   :header-rows: 1

   * - Quantity
     - READ_OK
     - WRITE_OK
   * - rise threshold
     - 1.001 V
     - 1.606 V
   * - hysteresis
     - 48.1 mV
     - 40.9 mV
   * - fall threshold
     - 0.953 V
     - 1.565 V
   * - rise threshold over the five corners
     - 0.998 to 1.006 V
     - 1.605 to 1.610 V
   * - sigma over 40 mismatch samples at tt
     - 44.7 mV
     - 68.3 mV

Mismatch dominates the threshold spread, mostly through VREF, which both
thresholds follow. At 3 sigma a single part can sit about 0.13 V (read) and
0.20 V (write) from its typical threshold. That still lies inside the specification's windows of
0.8 to 1.2 V and 1.28 to 1.92 V.

The quiescent current at VDD = 1.8 V with both flags high is 1.179 uA at tt
and at most 1.218 uA (ff), read 55 to 60 us after VDD starts to rise, while
READY's delay node is still charging. From 195 to 200 us it is 1.166 uA at
tt and 1.186 uA at ff (trial decks on the extraction). By hand the divider takes about 0.43 uA
of it.

Start-up
--------

The reference has a second stable state with no current, in which VREF is
near 0 V. A start-up device pulls the core out of it, and the ready signal
(the core current compared continuously with a fraction of its design value,
then delayed, by 7.2 us at ss and -40 C in a trial deck on the extraction)
holds both flags low until VREF is up. If the
core ever stops, the ready signal falls and start-up acts again. A pull-down
on each output holds the flags low from VDD = 0 V.

On fast ramps from 0 V to 2.0 V (0.1, 3 and 100 us) no flag is high below
1.163 V at any corner, in the sign-off run named under Specification. After
a 40 ns step of VDD from 0 V to 0.9, 1.2, 1.7 or 2.0 V, no flag ever rises
at a level below its own, and every flag whose level is passed is high at
the end of the step. The same holds at ss and 85 C, and at the crossings of
``doc/crossings.rst``. VREF needs 18.8 to 22.8 us after such a step to stay
within 1% of its final value, which is longer than the project's own 20 us
row at every corner but ff (see Open items).

Supply dips
-----------

The flags follow VDD down as well. From 1.8 V, settled, VDD was dropped in
40 ns to 1.3 V and held 20 us, or to 0.6 V and held 10 us, and then raised
again in 40 ns. In the 1.3 V dip READ_OK stays high and WRITE_OK goes low
without ever rising again below 1.6 V. In the 0.6 V dip both flags go low.
Both flags are high again 40 us after either return. The figures are from
the sign-off run named under Specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - READ_OK low in the 1.3 V dip
     - WRITE_OK rises below 1.6 V
     - WRITE_OK low after
     - both flags low after the fall to 0.6 V
     - least VREF in the 1.3 V dip
   * - tt
     - 0 us
     - 0
     - 5.72 us
     - 4.86 us
     - 0.460 V
   * - ss
     - 0 us
     - 0
     - 6.53 us
     - 5.09 us
     - 0.456 V
   * - ff
     - 0 us
     - 0
     - 4.98 us
     - 4.71 us
     - 0.464 V
   * - -40 C
     - 0 us
     - 0
     - 6.26 us
     - 5.88 us
     - 0.454 V
   * - 85 C
     - 0 us
     - 0
     - 5.54 us
     - 4.62 us
     - 0.463 V

A tag must therefore not start a write within 7 us of a fall of VDD below
the write level, since WRITE_OK can still be high then. The times are
counted from the start of the fall.

Specification
-------------

The table holds the worst value of each row and where it occurred, from
``signoff run signoff/supply_monitor.toml`` on the tree of commit 8838c13,
on the layout extracted without wire resistance. It was written from that
run's ``spec/values.csv`` by ``python3 studies/datasheet_plots.py table
--values build/signoff/supply_monitor/spec/values.csv --config
signoff/supply_monitor.toml --out doc/img/supply_monitor_spec.csv``.

.. csv-table::
   :file: img/supply_monitor_spec.csv
   :header-rows: 1

Absolute maximum
----------------

VDD must stay at or below 2.0 V. Because VDD is the rectifier's VOUT, this
is the rectifier's own rule that VOUT stays at or below 2.0 V at any load,
and it limits the absorbed power to -9.90 dBm into 50 kOhm and to
-21.70 dBm into 1 MOhm (worst corner, cold, from ``doc/rectifier.rst``).
With VDD held at 3.2 V, the rectifier's output at -5 dBm without a limiter,
every inverter and current source sees the whole supply, so the largest
device voltage is 3.2 V against the 1.98 V that the devices may carry. The
shunt limiter of the next release is meant to remove this limit.

Open items
----------

These rows of ``signoff/pending`` and misses of the sign-off run concern the
monitor:

- The binding row on VREF settling after a step is missed at every corner
  but ff (18.8 to 22.8 us against 20 us). Start-up pulls the core's gate far
  below its operating point, and the amplifier then slews it back. On the
  schematic of commit bc20cc7 it settled in 10.8 to 13.0 us. No flag rises
  early during the settling.
- The binding rows on threshold spread are missed (44.7 and 68.3 mV sigma
  against 25 and 40 mV), and so are the stretch rows on threshold offset
  (3 sigma at most 30 and 48 mV).
- The binding row on start-up over 40 mismatch samples at ff and 85 C
  (start_early_mc) has no bench yet.
- The stretch rows on the dips (WRITE_OK low and both flags low within
  2 us) are missed, as in the table above.
- VREF settling also misses 20 us at six of the eight crossings of
  ``doc/crossings.rst``, and every other crossing figure is met.
- The xschem symbol (``views/supply_monitor.sym``) and the LEF abstract
  (``views/lef/supply_monitor.lef``) are handed over with the block.
