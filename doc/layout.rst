gm_unit layout
==============

The layout of gm_unit is generated from the same sizes file as its schematic.
``make layout`` runs ``docladder layout gm_unit``, which reads
``design/lpf5_8k/gm_unit_adopted.toml`` unless ``--sizes`` names another file.
It writes the Magic script ``build/gm_unit/gm_unit.tcl`` and runs Magic on it
with the kit's ``sky130A.magicrc``. Magic writes ``build/gm_unit/gm_unit.mag``,
one ``.mag`` for each generated transistor size, and
``build/gm_unit/gm_unit.gds``. The build takes about one second.

Every transistor is drawn by the kit's Magic generator
(``magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5`` and the pfet
equivalent) with ``guard 0``, so the generator draws no ring. The two lead
capacitors are drawn by the kit's generator of
``sky130::sky130_fd_pr__cap_mim_m3_1`` with ``nx 1 ny 1``. Placement,
dummies, guard rings, the n-well, all wiring above the generator's own contacts
and the pins are drawn by docladder. No kit cell is copied. The transistors,
their nets and their sizes are taken from the cell model
(``docladder.cells.gm_unit.instances``), the same rows that the netlist is
rendered from. A channel longer than 20 um is a chain of equal pieces in both
views, and each piece is drawn as its own device.

Floorplan
---------

The cell is symmetric about a vertical centre column that carries the
differential nets. From bottom to top it contains:

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
   * - p+ ring, gate channel
     - metal2 tracks VBN, VTUNE, VSEG0 and VSEG1
   * - lower strip channel
     - metal2 track DM
   * - bottom row, turned
     - MTPB, MTPA, dummy, degeneration units, dummy, MTNA, MTNB
   * - over the tail chains
     - CKP and CKN on metal3 and metal4
   * - p+ tap bar
     - MV p+ tap across the ring
   * - upper strip channel
     - metal2 tracks SP and SN
   * - lower input row
     - dummy, MIN and MIP units, dummy
   * - middle channel
     - metal2 tracks INP and INN
   * - upper input row
     - dummy, MIP and MIN units, dummy
   * - between the rings
     - OUTP and OUTN cross on metal2
   * - n+ ring, PMOS row
     - MPP, MCP, MCN, MPN
   * - top channel
     - metal2 tracks VCP and CMFB

The devices of the input rows and the PMOS row are placed unrotated. Every
device of the bottom row is turned by 90 degrees (``getcell ... 90``), so its
channel length runs vertically. A degeneration unit of 0.42 x 20 um drawn
unrotated would leave no room for metal2 over its diffusion, and the hand
start's eight of them would make a row over 200 um wide.

Bottom row
----------

A turned device has one source or drain strip above its channel and one below
it, and its gate contacts run along both sides. Each strip that leaves the row
is carried on metal1 to its track in the strip channel above or below the row.
One gate contact of each device is carried down on metal1, across the lower
strip channel, to its track in the gate channel. The tracks of the gate channel
run across the whole cell.

The degeneration units sit in the middle of the row at one pitch, between two
dummies. Every unit half (MDP, from SP to DM, and MDN, from DM to SN) is drawn
with the same size, orientation and wiring, and only the track that its gate
contact reaches differs. The MDP halves have SP on top and DM below, and the
MDN halves have SN on top and DM below. The two halves of a unit therefore
carry the signal current in opposite directions, so the resistance from SP to
SN is the same for either sign of the current even if a device is not
symmetric in source and drain. SP and SN both leave upwards and are wired
alike.

The halves are placed in mirror pairs about the row's centre. Both members of
a pair belong to one segment, so each segment (base on VTUNE, band0 on VSEG0,
band1 on VSEG1) is centred on the row in every band. A segment with an even
number of units places them as pairs of MDP halves and pairs of MDN halves,
which are centred too. The odd unit of a segment is split over one mirror
pair, MDP on one side and MDN on the other. These pairs take the places
next to the centre, and their sides are chosen so that the centroids of the
MDP and the MDN halves lie closest. The remaining pairs follow outwards,
taking one pair of each segment in turn. With the hand start's 1, 1 and 2 units the row is,
from left to right:

.. list-table::
   :header-rows: 1

   * - Position
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Device
     - MDN2
     - MDP2
     - MDN1
     - MDP0
     - MDN0
     - MDP1
     - MDP3
     - MDN3
   * - Gate
     - VSEG1
     - VSEG1
     - VSEG0
     - VTUNE
     - VTUNE
     - VSEG0
     - VSEG1
     - VSEG1

The centroids of all MDP and all MDN halves are half a pitch apart (0.95 um).
In band 0, where only the base unit conducts, they are one pitch apart.

A dummy of the degeneration size, turned the same way, ends the row on both
sides. Both of its strips are joined to its gate contact on metal1, which runs
down to the p+ ring, so LVS drops it as a shorted dummy.

A degeneration unit longer than 20 um is a chain of pieces, and the pieces of
one half are placed next to each other. An MDN half is drawn from its SN end,
so SP and SN remain on top.

Tail chains
-----------

Each tail is a chain of l = 20 um pieces (MTPA from SP to TP_1 and MTPB from
TP_1 to VSS, and MTNA and MTNB likewise). The pieces are placed next to each
other, MTPA and MTNA facing the degeneration. Consecutive pieces have their
shared strips at the same end, top and bottom in turn, and a metal1 joint
across the gap between them carries the inner net. With the hand start's
24 um tails, each inner net is a joint of 25.48 um from one strip's centre to
the other's, with no via. The first piece's SP or SN strip is
on top and goes to the upper strip channel, and the strip at the VSS end is
joined to the p+ ring on metal1. Each piece carries its gate contact down on
the side where the gap has no joint at the bottom.

Lead capacitors
---------------

Each lead capacitor lies over its own tail chain, CKP over the SP chain on
the left and CKN over the SN chain on the right. Its top is 0.6 um below the
centre of the row's top strips, and it starts past the outer end of the
first piece (MTPA or MTNA). The generated cell has its bottom-plate contact
column on the side away from the degeneration, and CKP is mirrored for this.
The top plate reaches the top strip of the first piece, which is SP or SN,
through a stack of via1, via2 and via3 about 1 um inside the strip's outer
end and a metal4 strip from the stack into the top plate. The bottom plate's
metal3 runs up to a stack of via1 and via2 on the tap bar, where an mcon
joins the bar's local interconnect and so VSS. The metal3 of the top-plate
stack stays 1.35 um from the MIM (capm.11 asks 1.34 um). Only these
capacitors use metal3 and metal4.

Tap bar
-------

A turned 20 um device is too long for the ring alone to keep all of its
diffusion within 15 um of a p+ tap (LU.2). A bar of MV p+ tap with contacts
and local interconnect therefore crosses the p+ ring just above the bottom
row. It has no metal1 except the two pads of the lead capacitors' bottom
plates, so the strips' metal1 can cross it, and it is tied to VSS through the
ring.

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

PMOS
----

The sources MPP and MPN are at the outer ends of the PMOS row and the
cascodes MCP and MCN next to the centre column. The right half is the mirror
of the left, so the VDD strips of both sources face the n+ ring. Their gates
are joined in the top channel. The sources' VDD strips are wired on metal2 to
the n+ ring.

Wiring
------

In the input rows and the PMOS row, source and drain strips are joined by
horizontal metal2 tracks that run over the diffusion, with one via1 on each
strip. Tracks whose spans do not overlap share a height, in these rows and in
the strip channels. Gate contacts of an unrotated device are joined by a
metal1 strap, and a metal1 stub carries the strap to its metal2 track in the
channel. The vertical nets OUTN, SP, SN and OUTP run in metal1 in the centre
column, at -0.9, -0.3, 0.3 and 0.9 um from the centre. SP and SN start in the
upper strip channel. OUTN and OUTP change to metal2 above the upper input row,
cross both rings and end on their tracks in the PMOS row.

Strips are counted from the left end of each diffusion island, and even strips
are sources. A device with an even number of fingers therefore has sources at
both ends. A device with an odd number of fingers may have its drain strip
first, which changes neither junction. ``docladder.layout.geometry.diffusion`` counts the
same strips for the netlist's ad, as, pd and ps. Every strip drawn by the
generator is 0.29 um wide, at the ends and between gates, for nfet and pfet
alike. Its perimeter is counted around the whole strip, as Magic extracts it.
Turning a device changes none of these figures. tests/test_geometry.py
compares them with Magic's extraction of kit devices, the turned 0.42 x 20 um
degeneration unit among them.

Rings and well
--------------

The NMOS devices are enclosed by a closed ring of MV p+ tap (mvpsd, 0.29 um
wide) with a contact bar, local interconnect and metal1 (0.32 um wide) all
round, tied to VSS. The tap bar divides its inside into two closed parts. The
PMOS devices are enclosed by the same ring in MV n+ tap, tied to VDD, inside
an n-well that extends 0.4 um past the ring's outer edge. At the sides, each
ring is placed 1.1 um from the outermost device. A smaller clearance makes
Magic warn that parent and child disagree on the generated HVI layer when it
writes the GDS.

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
   * - VTUNE, VSEG0, VSEG1
     - metal2
     - gate channel tracks, labelled at the left
   * - VBN
     - metal2
     - gate channel track, labelled at the right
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
carry four tracks and need a finger of at least 1.82 um. The PMOS row carries
two and needs 0.82 um. The input pair's gate length must be at least 1.1 um to
fit the two gate stubs of a unit side by side. The bottom row turns
single-finger devices only, so the degeneration and the tails must have
nf = 1. The input pair, the sources and the cascodes are not drawn as chains,
so their l must not exceed 20 um. A lead capacitor must end above the p+
ring below the bottom row, and on the hand start a side of up to 23.51 um
fits. A size outside these limits stops the build with a DesignError that
names the row or the device.

Verification
------------

With the hand start (``design/lpf5_8k/gm_unit_adopted.toml`` holds the same
sizes), ``make layout`` reported a cell of 122.93 x 57.80 um in the CI run
(``.ci/run``) on a clone of commit 702c54b, as it did on commit cef5535 with
the 5.5 um lead capacitors of that commit. That is the outline of the shapes
the generator places. The GDS that
Magic writes is larger, 123.45 x 58.055 um as KLayout reads it, because the
kit's device generators add the thick-oxide marker (hvi) 0.26 um beyond it at
both sides and below it. tests/test_layout.py compares the two and keeps the
difference as a listed miss (strict xfail). The 24 / 40 um tails set the
width. The cell with the 6 / 60 um tails and no lead capacitors was
93.93 x 58.055 um, and the lead capacitors add no area.

The whole ``signoff run signoff/lpf5_8k.toml`` of the same CI run printed:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - lvs
     - pass, 20 devices and 12 ports match
   * - pex
     - pass, 434.6 fF and 1656 resistors of wiring
   * - drc
     - pass, no violation in the KLayout deck and in Magic's full rules

It reported ``gm_unit.area_um2=7166.9`` and ``gm_unit.wiring_fF=434.58``. The
extracted netlist holds the two capacitors from sp and sn to VSS, each
``sky130_fd_pr__cap_mim_m3_1`` of 5.0 x 5.0 um.

Tails of 32 / 40 um with 4.5 um lead capacitors were drawn on commit 43ec4a1
and reverted on da89619 (gm_unit document, section Devices). On that commit
``make layout`` reported 154.93 x 57.80 um, and its signoff run read
``gm_unit.area_um2=9024.6`` and 460.7 fF and 1458 resistors of wiring, with
lvs, pex and drc passing.

``signoff run signoff/lpf5_8k.toml --only drc,lvs`` also passed on three
edited copies of the same commit: 2, 1 and 3 units with a degeneration of
l = 30 um (two pieces) and tails of l = 60 um (three pieces), 1, 1 and 1
units of 1 x 10 um with tails of l = 15 um (one piece), and 1, 4 and 8 units
of l = 45 um (three pieces) with tails of w = 10 um and sources of nf = 3.
These copies are not kept in the project.

The degen_short_lvs fault (tests/faults/degen_short_lvs.patch) draws metal1
across the top strips of the degeneration devices, which joins SP and SN. In
``signoff run signoff/lpf5_8k.toml -v -j 3`` on commit cef5535, after ``make
layout``, the faults check rebuilt the layout with it and lvs failed on
gm_unit with 9 NMOS devices and 1 MIM in the layout against 12 and 2 in the
schematic, parallel ones counted as one.

Guard-ring check
----------------

signoff does not judge guard rings, so checks/guard_rings.py does, with
KLayout's Python module (``make check-guard-rings``, which runs it with
$PYTHON_EXE on build/gm_unit/gm_unit.gds). A gate is poly over diffusion,
and it is an NMOS gate outside the n-well and a PMOS gate inside it. Each
gate must lie inside a hole of a merged tap polygon of its well's type (p+
tap outside the well, n+ tap inside it), so a ring with a gap encloses
nothing. The ring must also be tied to its supply: its contacts, local
interconnect and vias must reach a metal1 shape that carries the VSS or VDD
label. The check prints a line for each gate that fails and exits 1, and a
layout it cannot read, or one with no gate, exits 2.

On commit cef5535, and again in the CI run on commit 702c54b, it printed
"guard rings: 32 of 32 gates enclosed": eight
fingers of the input pair and four dummy fingers, eight degeneration devices
and two dummies, four tail pieces, and six fingers of the PMOS devices.
tests/test_guard_rings.py removes each ring in turn, cuts a gap in the p+ ring
below and above the tap bar and removes each supply label, and each is caught
for its own devices only. The guard_ring fault (tests/faults/guard_ring.patch)
leaves the p+ ring out of the generator. The tap bar alone encloses nothing,
and with the fault ``make check-guard-rings`` printed a "miss: nmos gate" line
for every NMOS gate and "guard rings: 6 of 32 gates enclosed".
