cmfb
====

cmfb holds the common mode of one integrator node of lpf5_8k at VCM. Each of
the five nodes has its own cell. It senses the node with the gates of two
pfet pairs on each side, so it puts no resistive load on the node, and it
drives the CMFB gates of the PMOS sources of every gm_unit that writes the
node. A diode-connected pfet (MD) is the master of those sources. Its
current is the fixed sink on VBN (MS) plus two corrections that the node's
common-mode error makes.

The proportional path is a pair of pfet pairs whose reference devices (gate
at VCM) are split into units. One unit of each feeds the diode node, and the
rest go to VSS, so the path's transconductance is one twelfth of a pair
device's. When the node rises above VCM, the reference devices take more of
their tails, the diode carries less, the sources give less current, and the
node falls.

The integrating path is a second pair of pfet pairs with an nfet mirror,
whose output INT is held by three kit MIM units (2.4 pF) to VSS. INT drives
the trim device MV, an nfet from the diode node to VSS that carries about
60 nA. The integrator removes the static error that the proportional path
would leave, and MV has the range to take up the mismatch between the
sources and the tails of the cells and the ratio of the diode to the sink
over the corners.

The netlist cells/cmfb.spice is rendered by `docladder netlist cmfb` from
design/lpf5_8k/cmfb_adopted.toml, which is written by hand. Channels longer
than 20 um are chains of equal devices, as in gm_unit. The cell holds no
ideal element. gm_unit was not changed for the loop: all of its source
current stays under CMFB control.

Ports
-----

=====  =========  ================================================================
port   direction  use
=====  =========  ================================================================
INP    input      positive side of the node, gate load only
INN    input      negative side of the node, gate load only
VCM    input      common-mode reference, gate load only
CMFB   output     gate line of the PMOS sources of the cells that write the node
VBN    input      gate line of the NMOS sink, from tune_bias (tail bias)
VBPC   input      gate line of the pair tails, from tune_bias (a 0.42 / 20 um
                  pfet diode at 0.10 uA)
VDD    supply     3.3 V
VSS    supply     substrate ground
=====  =========  ================================================================

Devices
-------

======================  =========  ==================  ============================
group                   instances  W / L (um)          role
======================  =========  ==================  ============================
diode                   MD         4 / 20              master of the PMOS sources,
                                                       half a gm_unit source
sink                    MS1-3      2.95 / 60           fixed part of the diode's
                                                       current, on VBN
proportional tails      MTPA, B    0.42 / 60           from VBPC
proportional pairs      MPS, MPF,  5.04, 0.42 and      sense device; one reference
                        MPR        4.62 / 20           unit to the diode, the rest
                                                       to VSS
integrating tails       MTIA, B    0.42 / 300          from VBPC
integrating pairs       MIS, MIR   4 / 200             sense and reference
mirror                  MMD, MMO   0.42 / 600          nfet mirror, in strong
                                                       inversion
trim                    MV         0.42 / 200          from the diode node to VSS,
                                                       gate at INT
integrating capacitor   CI0-2      3 x 20 x 20 MIM     INT to VSS
======================  =========  ==================  ============================

The diode is half the width of a gm_unit source at the same length, so at
the sources' VSG it carries about half a source's current, 0.64 uA. Units
narrower than about 1.3 um were tried first and left the diode's current per
micron 18 % above the source's, which moved with the corner and ran the trim
device out of range at ss_hot. The sink is half a tail, and the two halves
keep their ratios over the corners.

The integrating path decides the static error, so its devices are large. The
pairs are 800 um2 each and run in weak inversion. The mirror runs in strong
inversion, which makes its mismatch weigh less against the pair's. The
lengths also hold the drain-voltage mismatch between INT and the mirror's
diode small: with pairs and mirror of 40 um the systematic offset read
-1.8 to -2.6 mV.

Loop
----

The node is an integrator for the common mode. The floating capacitor leaves
only the cell outputs, the gates, the cmfb input and the bottom plates on
each side, about 2 pF, and the cascoded outputs make it nearly ideal. A
loop whose only gain is a proportional one then ties its static error to its
crossover: the error e and the crossover wc obey e wc C = dI, where dI is
the current mismatch on a side. With dI of 30 to 50 nA and C of 2 pF, 2 mV
needs a crossover of several MHz, far beyond the pole of the diode and the
eight source gates of node 1 (about 150 kHz). The integrating path gives the
loop its DC gain, and the proportional path sets the crossover, so the loop
is a proportional-integral controller around an integrating node. Its zero
sits several times below the crossover.

The loop of node 1 crosses at 17 to 34 kHz, well below the diode's pole. Its
gain has a shelf near the crossover, because the common mode of the node
also moves the sources of the pairs that it drives through their gate
capacitance, which adds a pole and a zero near 3 to 8 kHz.

Nodes 2 to 5 carry two cells and four source gates, so the same cell gives
them about half the loop gain on half the capacitance. Their loops are
measured with the filter's ac bench.

Bench
-----

benches/cmfb.sp, rendered by `docladder bench cmfb`, loads the cell with node
1 as the filter builds it: the two input cells, the termination and the
coupling from node 2, all with their CMFB pins on the cell, the cell that
node 1 drives into node 2 (whose outputs are held), and C1 as two
anti-parallel kit MIM halves with the bottom plate that each side carries
(metal3 area and perimeter capacitance of the kit's Magic technology file).
VBN, VCP and VBPC come from ideal currents into diode-connected replicas, as
tune_bias will give them, and gm_unit runs at its nominal V_TUNE in band 1.

The loop is broken at the cmfb output by a 0 V source between CMFB and the
source gates, with a current source on the gate side. Two AC runs give the
voltage and current loop gains, and Middlebrook's double injection combines
them. The bench prints:

====================  ======================================================
figure                definition
====================  ======================================================
cm_offset_mv          node 1's common mode minus VCM at the operating point
cm_error_mv           its magnitude
cmfb_ua               current from VDD into the cell
int_v                 the integrator's output
cm_pm_deg             phase margin at the last unity crossing of the loop
cm_fc_khz             that crossing
====================  ======================================================

A 1 mV step at the break, with the loop closed, gives the second opinion.
The response at the cmfb output is the closed loop T / (1 + T), written to
cm_step.txt, and `python3 -m docladder.cm_step` runs after the deck under
signoff. It reads the overshoot and the time to the peak, finds the
proportional-integral loop T = wc (s + wz) / s^2 with that overshoot, and
prints that loop's phase margin, atan(wc / wz), and its crossover from the
peak time, beside their difference from the double injection
(cm_pm_step_error_deg) and the ratio of the crossovers (cm_fc_step_ratio).
The model has no pole above the crossover and no shelf, so the step reads
the margin within 11 degrees and a crossover 1.5 to 1.8 times lower at the
corners and crossings below. The rows bound the difference to 15 degrees and the ratio to
1.2 to 2.4, so a crossover off by a factor of 2 in either direction fails. A
loop of the wrong sign never settles after the step, and the script then
prints no figure, which fails the rows.

tests/test_cmfb.py runs the bench on behavioural stand-ins of gm_unit and
cmfb whose loop is known in closed form, and the double injection reads its
margin within 0.5 degree and its crossover within 1 %. tests/test_cm_step.py
runs the script on the model loop's own step responses.

Rows
----

signoff fails every row whose bench holds a cell without a layout, and the
specification's locked pending list takes no new rows, so the cmfb rows are
stretch rows until the cell's layout lands. signoff runs the bench at the
three corners and prints each row as met or not on the schematic.

===================  ===============================  ==============
row                  figure                           limit
===================  ===============================  ==============
cm_pm_deg            cm_pm_deg                        at least 60 deg
cm_error_mv          cm_error_mv                      at most 2 mV
cm_error_mismatch    cm_error_mv, 40 mismatch         at most 2 mV in
                     samples at tt                    every sample
cmfb_supply          cmfb_ua                          at most 0.8 uA
cmfb_trim_range      int_v                            0.8 to 2.4 V
cm_pm_step           cm_pm_step_error_deg             at most 15 deg
cm_fc_step           cm_fc_step_ratio                 1.2 to 2.4
===================  ===============================  ==============

The supply row is a fifth of the architecture's 4 uA for five CMFB cells.
The range of INT keeps the integrating pairs and the mirror saturated.

Results
-------

The loop bench at the three corners, `signoff sim signoff/lpf5_8k.toml
cmfb` on commit 369124f, with the extracted gm_unit and the cmfb schematic:

=========================  ======  ======  =======
figure                     tt      ss_hot  ff_cold
=========================  ======  ======  =======
cm_pm_deg (deg)            77.7    83.9    75.1
cm_fc_khz                  23.5    17.2    32.1
cm_error_mv                0.267   0.302   0.237
cmfb_ua                    0.721   0.709   0.738
int_v (V)                  1.655   1.735   1.588
cm_overshoot_pct           15.1    10.3    20.5
cm_pm_step_deg             73.6    80.5    64.1
cm_pm_step_error_deg       4.1     3.4     11.0
cm_fc_step_ratio           1.58    1.53    1.76
=========================  ======  ======  =======

tune_bias gives VBPC at about 0.09 uA rather than the bench's 0.10 uA. The
bench at tt with its VBPC source edited to 0.09 and 0.11 uA (plain ngspice
on the schematic gm_unit, commit c16b11e, not kept) read 78.8 and 77.6
degrees at 23.0 and 25.8 kHz, with 0.28 and 0.26 mV of static error.

The systematic part of the static error, about -0.25 mV, comes from the
drain voltages of the integrating pairs and mirror, which differ by the
distance between INT and the mirror's diode.

benches/cmfb_offset.sp holds the same circuit and runs only the operating
point, so the 40 mismatch samples of row cm_error_mismatch cost one model
load each. `signoff sim signoff/lpf5_8k.toml cmfb_offset --corner tt` on
commit 9e6c24a read cm_offset_mv from -1.34 to 0.62 mV with a sigma of
0.47 mV, so the largest error was 1.34 mV. signoff takes mismatch samples at
the typical corner only. A scratch copy of the node 1 deck with the same
sizes and the schematic gm_unit, run with the kit's mismatch switched on at
ff_cold for 24 seeds and not kept, read a sigma of 0.52 mV and at most
1.14 mV.

Corner crossings
----------------

The loop bench was run once outside CI with the schematic gm_unit, by
plain ngspice on commit 369124f with headers that set the corner (ss at
-40 C with high resistors and capacitors, and ff at 85 C with low ones and
VDD at 3.0 V), and the step script on its output. Every row holds there.

=========================  ============  ==================
figure                     ss, -40 C     ff, 85 C, 3.0 V
=========================  ============  ==================
cm_pm_deg (deg)            75.7          78.6
cm_fc_khz                  30.9          16.9
cm_error_mv                0.322         0.258
cmfb_ua                    0.731         0.714
int_v (V)                  1.808         1.527
cm_pm_step_error_deg       1.3           10.1
cm_fc_step_ratio           1.57          1.51
=========================  ============  ==================

The cell has no resistor and no capacitor corner of its own beyond the
integrating MIM, so the passives against the opposite transistor corner
were not run for it.

Design study
------------

The design was found on a scratch copy of the node 1 deck with the
schematic gm_unit, whose runs were not kept. Each step below names the
change and what it fixed.

#. A diode-loaded proportional path alone cannot meet both rows, by the
   relation of the section Loop, so the integrating path was added from
   the start. Its first sizing made it the stronger path up to 1 MHz, and
   the loop crossed at 1.1 MHz with no margin.
#. With the integrating path weakened and the diode split into four
   1.25 um units, the diode's current per micron ran 18 % above the
   sources', and at ss_hot the trim device ran out of range and the node
   sat 43 mV off VCM. One 4 um diode over half a tail fixed the ratio over
   the corners.
#. The margin was then 24 to 39 degrees. Three MIM units on INT moved the
   zero down (56 to 66 degrees), and integrating pairs and a mirror of
   200 um lowered the path's gain further and its systematic offset to
   -0.55 to -0.79 mV (70 to 79 degrees).
#. Twelve mismatch samples at tt read a sigma of 1.42 mV, which would not
   hold 2 mV over 40 samples. Four times the pair area (0.77 mV) and a
   mirror in strong inversion (0.47 mV together) brought it to the
   adopted sizes. Shorter pairs of the same area raised the systematic
   offset to -0.6 mV and were dropped.
