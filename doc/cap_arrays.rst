Capacitor arrays
================

Each integrator node k of lpf5_8k carries one floating capacitor, cap_ck,
between its two sides. The capacitor is drawn from sky130_fd_pr__cap_mim_m3_1
units of 20 um by 20 um and is split into two anti-parallel halves of equal
value. Half A has its top plate on P and its bottom plate on N, and half B the
reverse, so each side of the node carries the metal3 bottom plates of one
half and the node stays symmetric. The two halves are interleaved on a
checkerboard of unit pitch, and one ring of dummy units with both plates on
VSS surrounds the array. The schematic holds every unit, dummies included, as
its own instance, so that LVS will match the layout of a later issue.

Ports
-----

=====  =========  ==================================================
port   direction  use
=====  =========  ==================================================
P      inout      positive side of the node, top plates of half A
N      inout      negative side of the node, top plates of half B
VSS    supply     both plates of every dummy unit
=====  =========  ==================================================

Sizing
------

The drawn capacitance of node k is

    C_k = g_k Gm / (2 pi fc) - Cpar_k

with Gm = 1.25 uS (gm_target of the adopted gm_unit sizes), fc = 8 kHz from
the specification and the element values g_k of docladder proto. Cpar_k is
the differential parasitic capacitance of the node. It is the sum of the
cells' share, half the bottom-plate capacitance of one side and, at node 5,
half the 1 pF output load on each side.

The unit is counted at the kit model's typical capacitance, 812.045 fF for
20 um by 20 um (kit.mim_unit_ff). Whole units alone, an equal number in each half,
would miss the targets by up to 2.4 % (C2 and C4), which the ripple budget
cannot carry. Each half therefore takes whole units and one fractional unit of the
same 20 um width and a shorter length, on a 0.01 um grid, and every C_k is
held within 0.2 % of its target. `docladder capacitors` refuses a plan
outside that bound. No unit is shorter than 5 um. When the remainder of a
half is smaller than a 5 um unit, it is shared with one whole unit by two
equal fractional units, as in C1.

The bottom plates add to the node's parasitics, which change the count, so
the count is found again until the bottom plates settle. Each plate is
taken as metal3 of the unit's own outline, with the area and perimeter
capacitance to substrate of the first extraction style in the kit's Magic
tech file (12.37 aF/um2 and 40.99 aF/um, so 8.227 fF for a whole unit). The
metal3 enclosure of the plate and the wiring are left to extraction.

Node parasitics
---------------

The cells' share of Cpar_k is measured by ngspice at tt, 27 C and 8 kHz on a
deck that connects the twelve gm_unit cells and five cmfb cells as the filter
connects them. Each node side is held at VCM by a voltage source, and the
two sides of one node at a time are driven by 0.5 V and -0.5 V of AC, so the
other nodes are AC grounds. The capacitance is the imaginary part of half
the difference of the two source currents over omega. gm_unit runs at its
nominal V_TUNE of 2.4 V in band 1, with VSEG0 at V_TUNE and VSEG1 at 0 V.
VBN and VCP come from the bias replicas of the cell bench. The PMOS source
gates and the cmfb outputs share one line buffered from the source replica,
because a differential drive gives them no signal. VBPC comes from 100 nA
into a 0.42/20 um pfet diode. These ideal sources exist in the estimate deck
only.

The cmfb netlist is read from cells/cmfb.spice, and the estimate fails when
it is missing. The cmfb's integrating pairs are large (800 um2 a device, for
their offset), so its inputs are the largest share of a node after the cells'
own. A first estimate with a provisional cmfb of smaller integrating pairs
gave a cells' share of 0.449 to 0.460 pF. Copies of the estimate deck, edited
by hand and not kept, gave the weight of the bias input: with VBPC from 50 nA
or 200 nA instead of 100 nA the share moved by -9 fF and +13 fF.

The node table gives the figures of design/lpf5_8k/capacitors.json as
committed in 529b8d5, written by `make capacitors` (`python3 -m docladder.cli
capacitors estimate`) with the committed cmfb. Ideal is g_k Gm / (2 pi fc),
and the error is that of the drawn value against C_k. Capacitances are in
pF, and the fractional lengths are in um.

====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========
node  g_k       ideal       cells  bottom  load   Cpar_k   C_k     units a half         drawn    error
====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========
1     1.146813  28.519      0.744  0.071   0      0.815    27.704  16 + 10.51 + 10.51   27.7038  +0.0010 %
2     1.371213  34.099      0.734  0.085   0      0.819    33.281  20 + 9.76            33.2805  -0.0003 %
3     1.975003  49.114      0.734  0.122   0      0.856    48.258  29 + 14.23           48.2576  -0.0006 %
4     1.371213  34.099      0.734  0.085   0      0.819    33.281  20 + 9.76            33.2805  -0.0003 %
5     1.146813  28.519      0.729  0.069   0.500  1.298    27.221  16 + 15.18           27.2210  +0.0002 %
====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========

Node 1 carries four cell outputs and nodes 2 to 5 two, and the cells' share
of node 1 is 10 fF above that of nodes 2 to 4. Node 5 has as many outputs and
gates as node 4 and reads 5 fF below it. Its termination cell has its input
and its output on the same node.

Arrays
------

Each array is as near square as the unit count allows. Half A takes the
even squares of the checkerboard and half B the odd ones, row by row, with
the fractional units last. Squares left over in the last row hold dummy
units as well. Unit instances are named by half (A, B or D for a dummy),
row and column, counting the dummy ring as row and column 0, so XA_6_4 is a
unit of half A in row 6, column 4.

=======  ======  ==============  =======  ===========
cell     array   active units    dummies  total units
=======  ======  ==============  =======  ===========
cap_c1   6 x 6   36              28       64
cap_c2   6 x 7   42              30       72
cap_c3   8 x 8   60              40       100
cap_c4   6 x 7   42              30       72
cap_c5   6 x 6   34              30       64
=======  ======  ==============  =======  ===========

The five arrays hold 372 units, 214 of them active.

Second opinion
--------------

`make check-capacitors` (`python3 -m docladder.cli capacitors check`) runs
the five netlists, a whole unit and each fractional unit in one ngspice AC
run at tt and 1 kHz. It drives P with N and VSS held through ammeters, then
N. Each capacitor must match the plan's drawn value by the kit model's
equation within 0.1 % and by the kit's area and perimeter coefficients of
the typical capacitor corner (kit.mim_unit_lin_ff) within 1 %, so a whole
unit counted twice (at least 1.2 % on C3, after the coefficients' own
offset) or a half left out fails both, and a fractional unit counted twice
fails the first. The capacitance from P or from N to VSS must stay under 1 fF,
which catches a dummy on a plate. A fractional unit is held to the
coefficients within 1.5 %, because their perimeter term gives about 1 % more
than the model on a 5 um unit.

On the netlists of commit 529b8d5, `make check-capacitors` found every
capacitor within 0.001 % of the model. The 20 um unit read 0.387 % below the
area and perimeter figure (812.045 fF against 815.2 fF) and the fractional
units 0.446 % to 0.581 % below. Nothing was measured from P or N to VSS.
Only the typical corner is compared, and the low and high capacitor corners
and the mismatch of the units are not run.

Commands
--------

=============================================  ================================================================
command                                        does
=============================================  ================================================================
`docladder capacitors estimate`                node parasitics by ngspice, unit counts and array sizes, written
                                               to design/lpf5_8k/capacitors.json
`docladder capacitors netlist`                 cells/cap_c1.spice to cap_c5.spice from the report; it fails
                                               when the kit or the sizes no longer give the report's counts
`docladder capacitors check`                   the second opinion above
=============================================  ================================================================

`make capacitors` runs the first two, and `make rendered` writes the five
netlists into build/rendered/ from the committed report for the sign-off's
comparison, so it runs no simulation.
