Supply monitor datasheet
========================

``supply_monitor`` sits on the rectifier's VOUT and tells the tag logic when
the supply has reached the read level (1.0 V) and the write level (1.6 V). A
current-mode bandgap on a 1:8 pnp_05v5 cluster gives VREF = 0.6 V, a 4 MOhm
res_xhigh_po divider scales VDD so that each tap equals VREF at its level,
and two comparators with hysteresis drive READ_OK and WRITE_OK. A
reference-ready signal is ANDed into both flags, so neither flag is asserted
before the reference is up. The layout takes 224,140 um2.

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

On a slow ramp of VDD, READ_OK rises at the read threshold and falls again
at that threshold less the hysteresis, and WRITE_OK does the same at the
write threshold. The hysteresis comes from two segments at the foot of the
divider that are shorted while their flag is low. A flag counts as high
above half of VDD. The figures on the extracted layout, at tt unless a row
says otherwise, are from the sign-off run named under Specification:

.. list-table::
   :header-rows: 1

   * - Quantity
     - READ_OK
     - WRITE_OK
   * - rise threshold
     - 0.999 V
     - 1.604 V
   * - hysteresis
     - 40.4 mV
     - 35.2 mV
   * - fall threshold
     - 0.959 V
     - 1.569 V
   * - rise threshold over the five corners
     - 0.995 to 1.004 V
     - 1.602 to 1.605 V
   * - sigma over 40 mismatch samples at tt
     - 47.2 mV
     - 76.0 mV

Mismatch dominates the threshold spread, mostly through VREF, which both
thresholds follow. At 3 sigma a single part can sit about 0.14 V (read) and
0.23 V (write) from its typical threshold. That still lies inside the specification's windows of
0.8 to 1.2 V and 1.28 to 1.92 V.

The quiescent current at VDD = 1.8 V with both flags high is 1.165 uA at tt
and at most 1.184 uA (ff). By hand the divider takes about 0.43 uA of it.

Start-up
--------

The reference has a second stable state with no current, in which VREF is
near 0 V. A start-up device pulls the core out of it, and the ready signal
(the core current compared continuously with a fraction of its design value,
then delayed by about 2.8 us) holds both flags low until VREF is up. If the
core ever stops, the ready signal falls and start-up acts again. A pull-down
on each output holds the flags low from VDD = 0 V.

On fast ramps from 0 V to 2.0 V (0.1, 3 and 100 us) no flag is high below
1.186 V at any corner. After a 40 ns step of VDD from 0 V to 0.9, 1.2, 1.7
or 2.0 V, no flag ever rises at a level below its own, and every flag whose
level is passed is high at the end of the step. VREF needs 22.7 to 26.5 us
after such a step to stay within 1% of its final value, which is longer than
the project's own 20 us row (see Open items).

Specification
-------------

The table holds the worst value of each row and where it occurred, from
``signoff run signoff/supply_monitor.toml`` on the tree of commit 1574d22,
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
  (22.7 to 26.5 us against 20 us). After the start-up overshoot the loop
  rings with a period of 6 to 8 us, slowed by about 300 fF of wiring on the
  core's internal nodes. On the schematic it settled in 10.8 to 13.0 us. No
  flag rises early during the settling.
- At ss with resistors and capacitors both high, the extracted monitor fails
  its slow ramp and steps because ngspice, with the settings that sign-off
  writes, accepts a non-physical solution inside the PDK's res_xhigh_po model
  (divider taps at 50 to 135 V with VDD at 0.63 V). Without those settings
  the same deck reads 1.000 and 1.605 V (``doc/crossings.rst``).
- The stretch rows on threshold offset (3 sigma at most 30 and 48 mV) are
  missed, at 47.2 and 76.0 mV sigma, as above.
- The xschem symbol (``views/supply_monitor.sym``) and the LEF abstract
  (``views/lef/supply_monitor.lef``) are handed over with the block.
