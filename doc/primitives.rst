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

The MOS and MiM generators take W, L, finger count, a pattern string and a
dummy count. The guard ring takes its ring width, inner clearance, contact
rows and P or N in place of W, L and fingers. Each generator returns a cell
that ``amprect.magic`` turns into Tcl, and has a SPICE template in
``templates/``.

.. list-table::
   :header-rows: 1

   * - Generator
     - Draws
     - Patterns it accepts
   * - ``mos_row``
     - one row of nfet_01v8 or pfet_01v8 units with a shared source rail below and a met1 pad per drain and gate above, with dummies at both ends tied to the rail. Every contact stripe is covered by li1 and a metal1 strap, which runs to the drain's pad or down to the source rail. W is one finger width or a width per letter, and where the diffusion changes width the column is widened so that the diffusion runs 0.25 um past each gate. A unit of one finger has its source toward the row end or toward a one-finger unit of its own letter, and the diffusion is cut (0.27 um) where two different drains would meet
     - one row of A to D; fingers a unit is 1 or even; every unit needs a free source column for its gate contact (inside the unit, or next to a dummy)
   * - ``mos_fingers``
     - a ``mos_row`` in its closed ring (p+ for nfets, n+ in the n-well for pfets), with the deep n-well option for nfets
     - as ``mos_row``
   * - ``cross_coupled``
     - an nfet row and a pfet row facing each other, each in its ring, with N1 and N2 routed between them. Fingers are per device, half in each of its two places. The pfet row takes the pattern with A and B swapped, and each row stacks its metal2 tracks from the inner drains to the outer gates, so N1 and N2 meet the same wiring. Each net rises from the outermost pad of its side to its channel track
     - ABBA or BAAB, an even finger count, at least one dummy
   * - ``mim_array``
     - cap_mim_m3_1 units on one metal3 bottom plate, top plates joined on metal4
     - one capacitor per array (letter A), no dummy units
   * - ``guard_ring``
     - a closed ring of p+ (P) or n+ (N) tap with contacts and local interconnect all round, and metal1 on one side
     - P or N, no dummies

A bad input raises ``PatternError`` or ``TechError`` before anything is
written: an empty pattern, an unknown letter, rows of unequal length, a
negative dummy count, W or L under the kit minimum, an odd finger count, an
unknown device or kit, or a missing ``PDK_ROOT``.

The samples that ``python -m amprect.build --samples`` builds were run
through ``signoff run --only drc,lvs`` with a scratch configuration that
includes the rectifier's limits file and lists every sample with the ports
of its subcircuit. The cross-coupled pairs (sample_xc, sample_xc4_dnw), the
rows in rings (sample_fingers, sample_fingers_dnw, sample_pfingers,
sample_stepped, sample_single) and sample_mim passed both. The bare rows
sample_nrow and sample_prow have no tap, well tap or port label of their
own, so they fail DRC (LU.2, licon.7, diff/tap.11, nwell.4, poly.5) and
LVS (no port labels), and sample_ring fails LVS because its schematic holds
no device. Rows and rings are drawn to be placed inside a ring cell, not
alone. The configuration is not committed, because sign-off takes a
configuration only with a locked limits file of its name, and the
primitives' one (with the mirror-ratio row) comes with the current mirror.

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
