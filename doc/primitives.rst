Primitives and the rectifier stage
==================================

The rectifier stage is a cross-coupled inverter pair fed through two MiM
coupling capacitors. RFP reaches N1 through Cc on the left, RFN reaches N2
through Cc on the right, and the pair switches N1 and N2 between the stage's
low rail (LO) and high rail (HI). The cell ``rect_stage`` draws it at the
sizes of ``doc/rectifier_sizing.rst``, and every shape in it comes from the
generators in ``amprect.primitives``.

Stage cell
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - RFP, RFN
     - metal3
     - RF inputs, on the bottom plates of the coupling capacitors
   * - LO
     - metal1
     - low rail, the nfet sources
   * - HI
     - metal1
     - high rail, the pfet sources, tied to the pfet n-well through its n+ ring
   * - BODY
     - metal1
     - p+ ring round the nfets: the substrate, or the isolated p-well in ``rect_stage_dnw``

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - nfet_01v8
     - 2 fingers of 1 um per inverter (2 um), L = 0.15 um, one dummy gate at each end
   * - pfet_01v8
     - 2 fingers of 4 um per inverter (8 um), L = 0.15 um, one dummy gate at each end
   * - Cc
     - 4 units of cap_mim_m3_1, 4.815 um square, 0.2 pF at the kit's typical area and perimeter terms
   * - area
     - 504.35 um2 (``rect_stage``), 620.00 um2 (``rect_stage_dnw``)

The areas are the ``area_um2`` figures of ``signoff run
signoff/rectifier.toml``, where DRC (KLayout and Magic), LVS and extraction
pass on both cells.

The bottom plate (metal3) of each Cc is the RF side and the top plate (capm
under metal4) is the internal node, so the bottom plate's parasitic loads the
driven input. In ``rect_stage_dnw`` the nfets sit in an isolated p-well
(BODY) inside a deep n-well. The n-well ring over the deep n-well's edge is
merged with the pfet n-well, so the deep n-well is at HI. Stage 2 of the
block uses this placement with BODY at VMID and HI at VOUT.

N1 and N2 leave the pair on metal2 tracks of equal length, and the two halves
of the cell are mirror images about the pair's centre.

Generators
----------

Every primitive takes the same five inputs: W, L, a finger count, a pattern
string and a dummy count. A pattern has one row per ``/`` and one letter per
device unit, read from left to right (``ABBA/BAAB`` is two rows). The
generators check their inputs before anything is drawn, return a cell that
``amprect.magic`` turns into Tcl, and render the cell's subcircuit from its
own template in ``templates/``.

.. list-table::
   :header-rows: 1

   * - Primitive
     - W and L
     - Fingers
     - Pattern letters
     - Dummies
     - Device
   * - ``matched_pair``
     - finger width and gate length
     - fingers of each unit
     - A and B, as many of each
     - gates at each end of the row, tied to S
     - nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt
   * - ``cross_coupled``
     - one W for the nfets and one for the pfets, one L
     - fingers of each device, half in each of its places
     - ABBA or BAAB, A and B the two inverters
     - at least one at each end of both rows
     - nfet_01v8 and pfet_01v8
   * - ``current_mirror``
     - finger width and gate length
     - fingers of each unit
     - A the diode-connected reference, B and C the outputs, each ratio its
       letter count over A's (``ABCBA`` gives 1:1 and 1:2)
     - gates at each end of the row, tied to S
     - as the matched pair
   * - ``mim_array``
     - unit plate width and length
     - units of each capacitor
     - A, B, ... one letter per capacitor
     - none
     - cap_mim_m3_1
   * - ``res_array``
     - segment width (0.35, 0.69, 1.41, 2.85 or 5.73 um) and the kit's l
     - segments of each resistor, in series
     - A, B, ... one letter per resistor
     - segments at each end of every row, tied to BODY
     - res_xhigh_po
   * - ``pnp_cluster``
     - emitter size, 0.68 or 3.40 um square
     - not used
     - AAA/ABA/AAA only, A the eight and B the unit
     - none
     - pnp_05v5
   * - ``guard_ring``
     - ring width and inner clearance
     - contact rows
     - P (p+ tap) or N (n+ tap)
     - none
     - substrate or n-well tap

The MOS primitives take ``body="dnwell"`` for nfets, which puts the row in an
isolated p-well (BODY) inside a deep n-well tapped by its own n+ ring (WELL).
The building blocks below them are ``mos_row`` (one row, shared source rail,
a metal1 pad per drain and gate) and ``mos_fingers`` (a row in its closed
ring). Every MOS unit of an lvt device, dummies included, is drawn lvt,
because the kit keeps a standard gate at least 0.36 um from an lvt one.

.. list-table::
   :header-rows: 1

   * - Primitive
     - Ports
   * - ``matched_pair``
     - DA DB GA GB S BODY, and WELL with the deep n-well
   * - ``current_mirror``
     - DA (also the common gate) DB, DC when C is used, S BODY, and WELL
   * - ``cross_coupled``
     - N1 N2 LO HI BODY
   * - ``mim_array``
     - TOP BOTTOM for one capacitor
   * - ``res_array``
     - A1 A2, B1 B2, ... for the ends of each resistor, and BODY
   * - ``pnp_cluster``
     - EA (the eight emitters) EB, B (the bases) and C (the collector ring)
   * - ``guard_ring``
     - TAP

From Python, a 1:2 lvt mirror in its ring, drawn and extracted by Magic
under ``build/``:

.. code-block:: python

   from amprect.build import build
   from amprect.primitives.mirror import current_mirror
   build([current_mirror("mirror", "pfet_01v8_lvt", 1000, 1000, 4, "ABCBA", 1)], "build")

Sizes are in nanometres. A bad input raises ``PatternError`` or ``TechError``
before anything is written, for example a letter that does not fit the
primitive (C in a matched pair, a mirror without A, a pnp pattern other than
eight A round one B), a width or emitter the kit does not model, W or L under
the kit minimum, an odd finger count, an unknown device or kit, or a missing
``PDK_ROOT``.

Sign-off of the samples
-----------------------

``signoff run signoff/primitives.toml`` signs off one sample of each
primitive: DRC in KLayout and Magic, LVS with pins and sizes, extraction,
an area row each and the mirror's ratio. The limits are the project's own.
The guard ring's sample holds one nfet (a ring on its own holds no device for
LVS to compare), and the resistor, pnp and MiM samples are extracted without
wire resistance, where Magic's resistance extraction can fail on cells with
no MOS.

The mirror_ratio bench (``benches/primitives_mirror_ratio.sp``) pulls 40 uA
from DA of the pfet_01v8_lvt mirror sample, holds DB and DC at DA's voltage
and reads their currents against the drawn 1:1 and 1:2. The figures below
are from the run of that configuration on the working tree that became
commit eb08590.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - mirror_ratio, at every corner, on the RC extraction
     - at most 2%
     - 0.148 to 0.190%, worst at -40 C (0 on the schematic)
   * - mirror_ratio_sigma, stretch, 40 samples at tt
     - at most 2%
     - 1.46%
   * - area of sample_pair (nfet_01v8 2/0.5 um, 2 fingers, ABBA, 1 dummy)
     - 165 um2
     - 149.24 um2
   * - area of sample_xc
     - 145 um2
     - 130.30 um2
   * - area of sample_mirror (pfet_01v8_lvt 1/1 um, 4 fingers, ABCBA, 1 dummy)
     - 305 um2
     - 275.36 um2
   * - area of sample_mim (4 units, AA/AA)
     - 128 um2
     - 115.35 um2
   * - area of sample_res (0.35 um, l = 5 um, 2 segments a resistor, AB/BA, 1 dummy)
     - 115 um2
     - 103.58 um2
   * - area of sample_pnp (3.40 um emitters)
     - 410 um2
     - 369.79 um2
   * - area of sample_ring_nfet
     - 25 um2
     - 22.37 um2

Each area limit is the sample's drawn area at its first sign-off plus about
10%, so that a change that grows a primitive shows. By hand, the mirror's
output error from mismatch has a sigma of gm / I times the pair's threshold
sigma: 4.57 /V (the reference finger's gm at 5 uA, printed in a trial run of the
bench's deck on the schematic at tt, outside the project) times 5.06 mV (14.31 mV um over the square root of
8 um2), or 2.3%, against the 1.46% that the 40 samples gave.

Geometry report and invariants
------------------------------

``make check-geometry`` reads each built GDS back with KLayout
(``python -m amprect.verify``), flattened, so it checks what Magic wrote and
not what the generators meant. A MOS unit is one gate (poly over diffusion),
a pfet when it lies in n-well, and its gate, left and right nets are read by
probing the traced nets (labels name them). A MiM unit is one capm polygon,
with its top plate (capm to metal4 through via3) and bottom plate (metal3).
Units of one kind within 2 um of each other form a group. The units of a
group that share their nets make a device, and a unit whose terminals all
reach one net is a dummy. The routed length of a net is the sum, over its
merged li1 and metal1 to metal4 polygons, of the longer side of each
bounding box. The report of each cell goes to ``build/report/CELL.json``,
and the rectifier's is committed as ``views/report/rectifier.json``, which
sign-off holds equal to the one just built.

.. list-table::
   :header-rows: 1

   * - Invariant
     - Rule
     - Message
   * - centroid
     - every device of a group has the centroid of every other, within 5 nm in x and in y
     - ``centroid: ... nm apart``
   * - dummies
     - every row of a group has as many dummies on the left as on the right
     - ``dummies: ... on the left and ... on the right``
   * - ring
     - every nfet gate in the hole of a closed p+ ring, every pfet gate in a closed n+ ring, every tap in a closed ring, and no MOS cell without a ring, on the flattened cell
     - ``ring: ...``
   * - route
     - the nets that play one part in the two devices of a group (their gates, and the drains they do not share) have routed lengths within 5 nm
     - ``route: ...``

The built cells xc, xc_dnw, cc, cstore, rect_stage, rect_stage_dnw and
rectifier hold all four invariants. The cross-coupled pair is drawn ABBA
with one finger in each place, so the two inverters' centroids coincide
without more fingers than the AB pair had. Its nfet row is cut into three
islands (S A DA, DB B S B DB, DA A S), so each device has two drain
stripes of one gate each and the internal nodes see equal junctions.
In the rectifier's report (``views/report/rectifier.json``) N1 and N2
route to 77,395 nm in stage 1 and 79,545 nm in stage 2, equal for both
nets. ``signoff/geometry.listed`` lists no
miss. A listed line that stops happening fails the check, so the list can
only shrink. A cell with no device, or a net of a pair with no routed
shape, is a miss.

``tests/test_verify.py`` builds ABBA and AABB nfet rows and an ABBA pfet row
in their rings with Magic. ABBA holds the centroid, dummy and ring rules and
AABB fails the centroid rule by 1,720 nm. The centroids of the ABBA row are
also worked out from the generator's own gate rectangles, and one routed
length from a GDS drawn in the test. Note that the ABBA row of ``mos_row``
fails the route rule (GA 9,960 nm against GB 1,240 nm), because it joins the
two A units at the row's ends with a metal2 track and the B units sit side
by side. The matched pair generator must route both devices alike. The
same test file builds two cross-coupled pairs (ABBA in two fingers, and
BAAB in four fingers with two dummies on a deep n-well) and holds every
invariant on them, with N1 and N2 of equal length.
