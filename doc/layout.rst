gm_unit layout
==============

The layout of gm_unit is generated from the same sizes file as its schematic.
``make layout`` passes it ``design/lpf5_8k/gm_unit_sizes.toml``, the design that
``docladder size`` chose. ``docladder layout`` writes the Magic script
``build/gm_unit/gm_unit.tcl`` and runs Magic on it with the kit's
``sky130A.magicrc``. Magic writes ``build/gm_unit/gm_unit.mag``, one ``.mag`` for
each generated transistor size, and ``build/gm_unit/gm_unit.gds``. The build
takes about one second.

Every transistor is drawn by the kit's Magic generator
(``magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5`` and the pfet
equivalent) with ``guard 0``, so the generator draws no ring. Placement,
dummies, guard rings, the n-well, all wiring above the generator's own contacts
and the pins are drawn by docladder. No kit cell is copied. The nets of each
transistor are taken from the netlist's device table, so the two views cannot
disagree on them.

Floorplan
---------

The cell is symmetric about a vertical centre column that carries the
differential nets. From bottom to top it contains:

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
   * - p+ ring, bottom channel
     - metal2 tracks VBN and VTUNE
   * - tail row
     - MTP, MDP | MDN, MTN
   * - lower input row
     - dummy, MIN and MIP units, dummy
   * - middle channel
     - metal2 tracks INP and INN
   * - upper input row
     - dummy, MIP and MIN units, dummy
   * - between the rings
     - OUTP and OUTN cross on metal2
   * - n+ ring, PMOS row
     - MPP, MCP | MCN, MPN
   * - top channel
     - metal2 tracks VCP and CMFB

All devices are placed unrotated and unmirrored, so every channel has the same
orientation. The device order in each row is mirrored about the centre column.

Input pair
----------

MIP and MIN are cut into units of two fingers when nf is even (source, drain,
source) and into single fingers when nf is odd. Each unit is its own diffusion
island, because the two sources SP and SN are separate nodes and cannot share
a strip. The units are split over two rows. The upper row follows the pattern
ABBA repeated (A is MIP, B is MIN) and the lower row is the same pattern with A
and B exchanged, so both devices have the same centroid in x and y when the
number of units per device is even. An odd number of units leaves a centroid
offset in y of one row over the unit count.

A dummy finger of the input pair's width and length is placed at both ends of
each input row. Its gate, source and drain are joined in metal1 over its top
gate contact and tied to the p+ ring, so LVS drops it as a shorted dummy.

Degeneration and tails
----------------------

MDP and MDN sit next to each other on either side of the centre column, with
the same orientation and only the SP and SN verticals between them. The tails
MTP and MTN are placed outside them. Both pairs take their gates from the
bottom channel.

PMOS
----

The sources MPP and MPN are at the outer ends of the PMOS row and the
cascodes MCP and MCN next to the centre column. Their gates are joined in the
top channel. The sources' VDD strips are wired on metal2 to the n+ ring.

Wiring
------

Source and drain strips are joined by horizontal metal2 tracks that run over
the diffusion, with one via1 on each strip. Tracks whose spans do not overlap
share a height. Gate contacts of a device are joined by a metal1 strap, and a
metal1 stub carries the strap to its metal2 track in the channel. The
vertical nets OUTN, SP, SN and OUTP run in metal1 in the centre column, at
-0.9, -0.3, 0.3 and 0.9 um from the centre. OUTN and OUTP change to metal2 above
the upper input row, cross both rings and end on their tracks in the PMOS
row. Nothing is drawn on metal3 or above.

Strips are counted from the left end of each diffusion island, and even strips
are sources. A device with an even number of fingers therefore has sources at
both ends. ``docladder.layout.geometry.diffusion`` counts the same strips for
the netlist's ad, as, pd and ps. Every strip drawn by the generator is
0.29 um wide, at the ends and between gates, for nfet and pfet alike. Its
perimeter is counted around the whole strip, as Magic extracts it.

Rings and well
--------------

The NMOS devices are enclosed by a closed ring of MV p+ tap (mvpsd, 0.29 um
wide) with a contact bar, local interconnect and metal1 (0.32 um wide) all
round, tied to VSS. The PMOS devices are enclosed by the same ring in MV n+ tap,
tied to VDD, inside an n-well that extends 0.4 um past the ring's outer edge.
At the sides, each ring is placed 1.1 um from the outermost device. A smaller
clearance makes Magic warn that parent and child disagree on the generated HVI
layer when it writes the GDS.

Pins
----

Every port is labelled in the top cell and numbered in the schematic's port
order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Location
   * - INP, INN
     - metal2
     - middle channel tracks, across the whole cell
   * - OUTP, OUTN
     - metal2
     - verticals between the two rings
   * - VTUNE, VBN
     - metal2
     - bottom channel tracks, across the whole cell
   * - VCP, CMFB
     - metal2
     - top channel tracks, across the PMOS ring
   * - VDD
     - metal1
     - n+ ring
   * - VSS
     - metal1
     - p+ ring

Limits
------

The tracks over the diffusion set a minimum finger width. The input rows
carry four tracks and need a finger of at least 1.82 um. The tail row and the
PMOS row carry two and need 0.82 um. The input pair's gate length must be at
least 1.1 um to fit the two gate stubs of a unit side by side. A size outside
these limits stops the build with a DesignError that names the row.

Verification
------------

With the sizes of gm_unit (input pair 20/14 um with nf = 4), ``docladder
layout`` reports a cell of 93.45 x 36.67 um. That is the outline of the
shapes the generator places. The GDS that Magic writes is larger, 93.93 x
36.94 um as KLayout reads it in tests/test_layout.py, because the kit's device generators add the thick-oxide marker
(hvi) and the p+ implant 0.24 um beyond it at both sides and 0.26 um below
it. tests/test_layout.py compares the two and keeps the difference as a
listed miss (strict xfail), and tests/test_size.py does the same for the
area that the sizing study uses.
``signoff run signoff/lpf5_8k.toml --only drc,lvs,pex -v`` printed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lvs
     - pass, 10 devices and 10 ports match
   * - pex
     - pass, 307.9 fF and 636 resistors of wiring
   * - drc
     - pass, no violation in the KLayout deck and in Magic's full rules

It reported ``gm_unit.area_um2=3469.3`` and ``gm_unit.wiring_fF=307.88``. The
whole run took about 6 s.

The degen_short_lvs fault (tests/faults/degen_short_lvs.patch) adds metal1
from SP to SN across the degeneration devices in the generator. In
`make signoff` the faults check rebuilt the layout with it and lvs failed on
gm_unit, with four NMOS devices in the layout against six in the schematic.

Guard-ring check
----------------

signoff does not judge guard rings, so checks/guard_rings.py does, with
KLayout's Python module (`make check-guard-rings`, which runs it with
$PYTHON_EXE on build/gm_unit/gm_unit.gds). A gate is poly over diffusion,
and it is an NMOS gate outside the n-well and a PMOS gate inside it. Each
gate must lie inside a hole of a merged tap polygon of its well's type (p+
tap outside the well, n+ tap inside it), so a ring with a gap encloses
nothing. The ring must also be tied to its supply: its contacts, local
interconnect and vias must reach a metal1 shape that carries the VSS or VDD
label. The check prints a line for each gate that fails and exits 1, and a
layout it cannot read, or one with no gate, exits 2.

On gm_unit it printed "guard rings: 22 of 22 gates enclosed": eight fingers
of the input pair, four dummy fingers and ten fingers of the other eight
devices. tests/test_guard_rings.py removes each ring in turn, cuts a gap in
the p+ ring and removes each supply label, and each is caught for its own
devices only. The guard_ring fault (tests/faults/guard_ring.patch) leaves
the p+ ring out of the generator, and signoff's faults check requires
`make check-guard-rings` to fail with it.
