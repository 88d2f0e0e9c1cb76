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
equal fractional units. No node of the present plan needs it.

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
connects them, with the grounded units that the filter's sizes file gives
each node. Each node side is held at VCM by a voltage source, and the two
sides of one node at a time are driven by 0.5 V and -0.5 V of AC, so the
other nodes are AC grounds. The capacitance is the imaginary part of half
the difference of the two source currents over omega. gm_unit runs at its
nominal V_TUNE of 2.4 V in band 1, with VSEG0 at V_TUNE and VSEG1 at 0 V.
VBN and VCP come from the bias replicas of the cell bench. The PMOS source
gates and the cmfb outputs share one line buffered from the source replica,
because a differential drive gives them no signal. VBPC comes from 100 nA
into a 0.42/20 um pfet diode. These ideal sources exist in the estimate deck
only.

The cmfb netlist is read from cells/cmfb.spice, and the estimate fails when
it is missing. Each input of the cmfb carries the gates of a 10.5 / 40 um
sense device. Copies of the estimate deck with an earlier cmfb, edited by
hand and not kept, gave the weight of the bias input: with VBPC from 50 nA
or 200 nA instead of 100 nA the share moved by -9 fF and +13 fF.

Node 1 carries two grounded 20 um units on each side (lpf5_8k document,
section Schematic). They add 1.624 pF from each side to VSS, and so 0.812 pF
to the differential capacitance, which the estimate counts in the cells'
share of node 1.

The node table gives the figures of design/lpf5_8k/capacitors.json as
committed in 44815bc, written by `make capacitors` (`python3 -m docladder.cli
capacitors estimate`) with the cmfb of that commit. The estimate has not been
run again since the cmfb's integrator mirrors changed on commit 9debd93.
Ideal is g_k Gm / (2 pi fc), and the error is that of the drawn value
against C_k. Capacitances are in pF, and the fractional lengths are in um.

====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========
node  g_k       ideal       cells  bottom  load   Cpar_k   C_k     units a half         drawn    error
====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========
1     1.146813  28.519      1.209  0.069   0      1.278    27.241  16 + 15.42           27.2404  -0.0013 %
2     1.371213  34.099      0.385  0.085   0      0.470    33.629  20 + 14.08           33.6287  -0.0002 %
3     1.975003  49.114      0.385  0.123   0      0.508    48.606  29 + 18.55           48.6058  -0.0006 %
4     1.371213  34.099      0.385  0.085   0      0.470    33.629  20 + 14.08           33.6287  -0.0002 %
5     1.146813  28.519      0.381  0.070   0.500  0.951    27.568  16 + 19.48           27.5676  -0.0005 %
====  ========  ==========  =====  ======  =====  =======  ======  ===================  =======  =========

Without its grounded units, node 1's cells' share is 0.397 pF, 12 fF above
that of nodes 2 to 4, because it carries four cell outputs where they carry
two. Node 5 has as many outputs and gates as node 4 and reads 4 fF below it.
Its termination cell has its input and its output on the same node.

With the earlier cmfb, whose integrating pairs were 800 um2 a device, the
cells' share was 0.729 to 0.744 pF (commit 529b8d5).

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
cap_c1   6 x 6   34              30       64
cap_c2   6 x 7   42              30       72
cap_c3   8 x 8   60              40       100
cap_c4   6 x 7   42              30       72
cap_c5   6 x 6   34              30       64
=======  ======  ==============  =======  ===========

The five arrays hold 372 units, 212 of them active.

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

In the CI run (`.ci/run`) on commit 702c54b, `make check-capacitors` found
every capacitor within 0.001 % of the model and 0.387 % to 0.390 % below the
area and perimeter figure. The 20 um unit read 0.387 % below it (812.045 fF
against 815.2 fF) and the fractional units 0.392 % to 0.465 % below. P and
N each read 0.0000 fF to VSS.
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
