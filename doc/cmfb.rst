cmfb
====

cmfb holds the common mode of one integrator node of lpf5_8k at VCM. Each of
the five nodes has its own cell. It senses the two sides of the node with
the gates of degenerated pfet pairs, so it puts no resistive load on the
node, and it drives the CMFB line of the PMOS sources of every gm_unit that
writes the node. A diode-connected pfet (MD) is the master of those sources.
Its current is the fixed sink on VBN (MS) plus two corrections that the
node's common-mode error makes: a proportional one, mirrored straight into
the diode node, and an integrating one, which the trim device MV takes from
the diode node under the control of the integrator's output INT.

The netlist cells/cmfb.spice is rendered by `docladder netlist cmfb` from
design/lpf5_8k/cmfb_adopted.toml, which is written by hand. Channels longer
than 20 um are chains of equal devices, as in gm_unit. The cell holds no
ideal element, and gm_unit was not changed for the loop, so all of its
source current stays under CMFB control.

Ports
-----

=====  =========  ================================================================
port   direction  use
=====  =========  ================================================================
INP    input      positive side of the node, gate load only
INN    input      negative side of the node, gate load only
VCM    input      common-mode reference, gate load only
CMFB   output     gate line of the PMOS sources of the cells that write the node
VBN    input      gate line of the NMOS sinks, from tune_bias (tail bias)
VBPC   input      gate line of the sensor tails, from tune_bias (a 0.42 / 20 um
                  pfet diode at about 0.09 uA)
VDD    supply     3.3 V
VSS    supply     substrate ground
=====  =========  ================================================================

Devices
-------

Instances A belong to the side on INP and B to the side on INN. A chain's
pieces are numbered, and a self-cascoded mirror device is a lower device
(name ending B) under a short one on the same gate (name ending T).

=====================  ======================  =====================  ================================
group                  instances               W / L (um)             role
=====================  ======================  =====================  ================================
diode                  MD                      4 / 20                 master of the PMOS sources, half
                                                                      a gm_unit source
sink                   MS1-2                   1.9 / 40 (2 x 20)      fixed part of the diode's
                                                                      current, on VBN
trim                   MV1-3                   0.42 / 60 (3 x 20)     from the diode node to VSS,
                                                                      gate at INT
sensor tails           MKA1-2, MKB1-2          0.42 / 30 (2 x 15)     from VBPC
tail cascodes          MCA, MCB                8 / 4                  on VBPC, over the tails
level shift            MQA, MUA, MQB, MUB      2 / 20                 two pfet diodes from the tail
                                                                      node down to the degeneration
                                                                      gates
shift sinks            MZA1-4, MZB1-4          0.42 / 80 (4 x 20)     on VBN, feed the level shift
degeneration           MRSA, MRRA, MRSB,       0.42 / 100 (5 x 20)    triode, from each pair device's
                       MRRB (1-5)                                     source to the tail node
sense, integrating     MSIA, MSIB (1-2)        1.5 / 40 (2 x 20)      one unit of the sense device,
                                                                      gate on INP or INN
sense, proportional    MSPA, MSPB (1-2)        9 / 40 (2 x 20)        six units of the sense device
reference,             MRIA, MRIB (1-2)        1.5 / 40 (2 x 20)      one unit of the reference
integrating                                                           device, gate on VCM
reference,             MRPA, MRPB (1-2)        9 / 40 (2 x 20)        six units of the reference
proportional                                                          device
proportional mirrors   MQD, MPD                1.428 / 20             nfet diodes of the reference and
                                                                      sense currents
                       MQO, MPO                0.42 / 20              nfet outputs, MPO sinks from the
                                                                      diode node
                       MQP, MQQ                0.42 / 20              pfet mirror, MQQ sources into
                                                                      the diode node
integrating mirrors    MMDB/T, MNAB/T          7.56 / 120 (6 x 20)    nfet diodes of the reference and
                                               under 72 / 4           sense currents
                       MMOB/T, MNBB/T          0.42 / 120 (6 x 20)    nfet outputs, MMO sinks from INT
                                               under 4 / 4
                       MPCB/T, MPEB/T          0.42 / 120 (6 x 20)    pfet diode and output, MPE
                                               under 4 / 4            sources into INT
integrating capacitor  CI0-3                   4 x 20 x 20 MIM        INT to VSS
=====================  ======================  =====================  ================================

Sensor
------

Each side of the node has its own pair against VCM: a sense device whose
gate is INP (side A) or INN (side B), and a reference device whose gate is
VCM. Each device has its own triode degeneration device from its source to
the side's tail node, and the tail is a 0.42 / 30 um pfet under an 8 / 4 um
cascode, both on VBPC, so it carries the same current whatever the node
does. The pair devices, their degeneration and the upper level-shift diode
sit in one well tied to the tail node.

The degeneration gates must not follow the node. Their gate sits two diode
drops below the tail node, through two 2 / 20 um pfet diodes in series, each
in its own well at its own source and fed by a 0.42 / 80 um sink on VBN. The
degeneration's gate-to-source voltage is then fixed by the two diodes, and its
conductance does not change when the tail node moves with the node's common
mode. The two halves of a pair are then equal, and each pair's transfer is an
odd function of its input, so the sum of the two pairs' sense currents holds
the common mode alone and no even-order term of the differential. The sum is
linear to about 0.3 V on each side of VCM. With the degeneration gates at
VSS, or with undegenerated pairs in weak inversion, the sum carried
even-order errors of 5 to 35 mV at 0.5 V differential (scratch
characterisation of the cell, not kept).

Each pair device is split into seven units. One unit of each device feeds
the integrating path and six feed the proportional path. The units of the
two sides share their drains, so each path sees the sum of the two sides.

Proportional path
-----------------

The six reference units of both sides feed an nfet diode (MQD) 3.4 times
the width of its output (MQO), which drives a pfet mirror (MQP, MQQ) that
sources into the diode node CMFB. The six sense units feed a second nfet
diode (MPD) of the same ratio, whose output MPO sinks from CMFB. When the
node rises above VCM, the sense devices carry less and the reference devices
more, so MQQ sources more and MPO sinks less. CMFB rises, the sources give
less current and the node falls. Both sides go through a mirror, so every
pair drain sits at an nfet diode's voltage and the two halves see the same
drain bias. Their difference also cancels the tails' own second-order
modulation.

Integrating path
----------------

The sense unit feeds an nfet diode (MNA) whose output (MNB) drives a pfet
diode (MPC), and MPC's mirror MPE sources into INT. The reference unit feeds
an nfet diode (MMD) whose output MMO sinks from INT. The nfet diodes are
wider than their outputs by the mirror ratio of the sizes file, which sets the
integrator's gain. Every mirror device is a 0.42 / 120 um chain with a 4 / 4 um
device on the same gate above it, a self-cascode. With plain 120 um devices
the static error with a writer forced off read 3 to 5 mV, and the
self-cascodes brought it to 0.3 to 0.7 mV (scratch runs of the loop bench).

INT is held by four kit MIM units of 20 x 20 um to VSS and drives the trim
device MV, a 0.42 / 60 um nfet from CMFB to VSS. MV is sized so that INT
settles near the voltage of the pfet diode MPC, which leaves the output
devices MPE and MMO at the drain voltages of their diodes. The systematic
offset that remains is 0.1 to 0.3 mV.

A scratch characterisation of the cell at node 1's load, with CMFB and INT
held and not kept, read the transconductances of the two paths at the diode
node and at INT.

======================================  ======  ======  =======
figure                                  tt      ss_hot  ff_cold
======================================  ======  ======  =======
proportional path, CMFB current (nS)    40      24      72
integrating path, INT current (nS)      3.0     1.6     6.2
======================================  ======  ======  =======

The null of the proportional path moved by +1.3 mV and that of the
integrating path by -0.25 mV at 0.5 V differential at tt, and the
integrating path's by -3.3 mV at ss_hot.

Loop
----

The node is an integrator for the common mode. The floating capacitor leaves
only the cell outputs, the gates, the cmfb inputs and the bottom plates on
each side, and the cascoded outputs make it nearly ideal. A loop whose only
gain is proportional then ties its static error to its crossover: the error
e and the crossover wc obey e wc C = dI, where dI is the current mismatch on
a side. With dI of 30 to 50 nA and about 2 pF, 2 mV needs a crossover of
several MHz, far beyond the pole of the diode and the source gates. The
integrating path gives the loop its DC gain and the proportional path sets
the crossover, so the loop is a proportional-integral controller around an
integrating node, with its zero several times below the crossover.

Node 1 is written by four cells and drives eight source gates, so the same
cell gives it twice the loop gain of the other nodes on less than twice the
capacitance. Without help its loop crossed at 57 kHz with 53 degrees
(scratch runs of the loop bench). The filter therefore gives node 1 two kit
MIM units of 20 x 20 um from each side to VSS, which brought it to 21 kHz
and 77 degrees in the same runs (lpf5_8k document, section Schematic).

Benches
-------

Node 1 bench
~~~~~~~~~~~~

benches/cmfb.sp, rendered by `docladder bench cmfb`, loads the cell with
node 1 as the node 1 study built it: the two input cells, the termination
and the coupling from node 2, all with their CMFB pins on the cell, the cell
that node 1 drives into node 2 (whose outputs are held), and C1 as two
anti-parallel kit MIM halves with the bottom plate that each side carries.
It holds no grounded units, so its loop crosses higher than node 1's in the
loop bench. VBN, VCP and VBPC come from ideal currents into diode-connected
replicas, and gm_unit runs at its nominal V_TUNE in band 1.

The loop is broken at the cmfb output by a 0 V source between the cell and
the source gates, with a current source on the gate side. Two AC runs give
the voltage and current loop gains, and Middlebrook's double injection
combines them. A 1 mV step at the break with the loop closed gives the
second opinion: `python3 -m docladder.cm_step` reads the overshoot and the
time to the peak of the closed loop, finds the proportional-integral loop
T = wc (s + wz) / s^2 with that overshoot, and prints its margin
atan(wc / wz) and its crossover from the peak time. The model has no pole
above the crossover, so it read the margin within about 11 degrees and a
crossover 1.5 to 2 times lower on the cmfb of the node 1 study; the cmfb of
the filter issue misses that at ff_cold (section Results). tests/test_cmfb.py runs the bench on
behavioural stand-ins whose loop is known in closed form, and the double
injection reads its margin within 0.5 degree and its crossover within 1 %.

benches/cmfb_offset.sp holds the same circuit and runs only the operating
point, so each of the 40 mismatch samples of row cm_error_mismatch costs
one model load.

====================  ======================================================
figure                definition
====================  ======================================================
cm_offset_mv          node 1's common mode minus VCM at the operating point
cm_error_mv           its magnitude
cmfb_ua               current from VDD into the cell
int_v                 the integrator's output
cm_pm_deg             phase margin at the last unity crossing of the loop
cm_fc_khz             that crossing
cm_pm_step_error_deg  the step's margin less cm_pm_deg, in magnitude
cm_fc_step_ratio      cm_fc_khz over the step's crossover
====================  ======================================================

Loop bench
~~~~~~~~~~

benches/lpf5_8k_loops.sp, rendered by `docladder bench lpf5_8k --variant
loops`, holds all five nodes side by side, each with its own cells. A node
has its writers, whose inputs sit on controlled sources at VCM, the cells it
drives with their outputs held at VCM, its cap_ck, the bottom plates of its
capacitor on each side, the 1 pF output load at node 5 and the grounded
units at node 1. Each node has its own tune_bias in band 1 with IBIAS of
1.25 uA and ICTRL of 0.6245 uA, so the five loops share no bias line and
one pair of AC runs can inject at all five breaks at once. A 0 V source
across each node holds its differential.

======================  ==========================================================
figure                  definition
======================  ==========================================================
cm{k}_error_mv          node k's static common-mode error, nodes at 0 V
                        differential
cm_error_mv             the largest of the five
cm{k}_pm_deg,           node k's phase margin and crossover by double injection,
cm{k}_fc_khz            at 0 V differential
cm{k}_pm_025_deg and    the same with every node held at 0.25, 0.5 and 0.75 V
so on                   differential
cm_pm_deg               the least margin of the five nodes at 0 V
cm_pm_swing_deg         the least margin of the five nodes at the three swings
cm_range_mv             the largest common-mode error of any node while one of
                        its writers has its inputs at VSS or at VDD
cm5_pm_step_error_deg,  node 5's step against its double injection, as in the
cm5_fc_step_ratio       node 1 bench
======================  ==========================================================

For cm_range_mv the first writer of every node, then the second and so on,
has both inputs set to VSS and then to VDD, one operating point each, with
every node at 0 V differential, and each node's error is read at every
point. A shunt of 1e14 ohm on every node (`.option rshunt`), far above the
integrators' own output resistance, lets ngspice reach these points at all;
it moves the static errors and margins by under 1 %. The points are first
taken with source stepping alone (`option gminsteps=0`): in scratch runs of
the bench's deck of the CI run on commit 702c54b, eight points took about
25 s each that way at tt and ff_cold, against about 100 s with gmin stepping
first. Where source stepping alone fails, ngspice ends on a 10 us transient
that leaves a node far from VCM, so a point whose worst node lies more than
50 mV from VCM is taken again with gmin stepping, as is every point after
it. In the scratch runs at ss_hot the first point already needed it, in the
CI run on commit 900b2ef no point did. If the retry too leaves a
node more than 50 mV away, the bench prints that cm_range_mv is undecided,
and the row fails.

The two ways converge on different points, because ngspice stops when a
step moves each node by less than reltol times its voltage, 1.65 mV at VCM
with the default reltol of 1e-3. At tt, with the first writer of every node
at VSS, gmin stepping read node 2 0.685 mV from VCM and source stepping
alone 1.461 mV (scratch runs on the cells of the same CI run), while the CI
run on commit 900b2ef read 0.685 mV at tt by source stepping alone.
cm_range_mv is therefore known to about 0.8 mV. With reltol at 1e-5 the first
operating point had not converged after 7 minutes, so the bench keeps the
default. The three filter benches use KLU, ngspice's sparse solver,
because the extracted gm_unit brings some 1,700 resistors a cell.

The bench ends with a 1 mV step at node 5's break, 20 us into a 320 us
transient with the loop closed, every node at 0 V differential and every AC
source off. `python3 -m docladder.cm_step --node 5` compares it with
cm5_pm_deg and cm5_fc_khz. At tt a 0.2 mV step read the overshoot 0.3 points
higher than 1 mV did, and a 5 mV step read the peak 5 us later. A largest
time step of 200 ns in place of 1 us moved cm5_fc_step_ratio by 0.3 %.

Rows
----

Every row binds. signoff judges each on the schematic and prints that
result beside the row, which itself fails while the cells have no layout, so
each row stands on signoff/pending with its figures. The node 1 bench's rows
were stretch rows until the filter issue; they bind now, as the locked
pending list admits them.

=======================  ============================  ================  =======
row                      figure                        limit             kind
=======================  ============================  ================  =======
cm_pm_deg                lpf5_8k_loops.cm_pm_deg       at least 60 deg   binding
lpf5_8k_cm_pm_swing_deg  lpf5_8k_loops.                at least 45 deg   binding
                         cm_pm_swing_deg
lpf5_8k_cm_range         lpf5_8k_loops.cm_range_mv     at most 2 mV      binding
lpf5_8k_cm_error_mv      lpf5_8k_loops.cm_error_mv     at most 2 mV      binding
lpf5_8k_cm5_pm_step      lpf5_8k_loops.                at most 15 deg    binding
                         cm5_pm_step_error_deg
lpf5_8k_cm5_fc_step      lpf5_8k_loops.                1.2 to 2.4        binding
                         cm5_fc_step_ratio
cm_error_mv              cmfb.cm_error_mv              at most 2 mV      binding
cm_error_mismatch        cmfb_offset.cm_error_mv,      at most 2 mV in   binding
                         40 samples at tt              every sample
cmfb_supply              cmfb.cmfb_ua                  at most 0.8 uA    binding
cmfb_trim_range          cmfb.int_v                    0.8 to 2.4 V      binding
cm_pm_step               cmfb.cm_pm_step_error_deg     at most 15 deg    binding
cm_fc_step               cmfb.cm_fc_step_ratio         1.2 to 2.4        binding
=======================  ============================  ================  =======

The supply row is a fifth of the architecture's 4 uA for five CMFB cells.
The range of INT keeps the integrating pairs and the mirrors saturated. A
crossover off by a factor of 2 in either direction fails the step rows, and
a loop of the wrong sign never settles after the step, so the script prints
no figure and the rows fail.

Results
-------

The figures are from the whole `signoff run signoff/lpf5_8k.toml` of the CI
run (`.ci/run`) on a clone of commit 702c54b, with the extracted gm_unit and
the schematics of the other cells.

The node 1 bench:

=====================  ======  ======  =======
figure                 tt      ss_hot  ff_cold
=====================  ======  ======  =======
cm_error_mv            0.067   0.316   0.173
cmfb_ua                0.792   0.771   0.811
int_v                  2.239   2.508   1.988
cm_pm_deg              74.8    83.7    62.7
cm_fc_khz              36.1    21.4    62.6
cm_pm_step_error_deg   14.1    5.4     23.7
cm_fc_step_ratio       2.26    2.43    0.46
=====================  ======  ======  =======

The 40 mismatch samples at tt (cmfb_offset) read cm_error_mv from 0.22 to
43.5 mV, and 35 of them lie over 2 mV. The sensor of the filter issue is
built of small devices: 0.42 / 30 um tails, 1.5 / 40 um integrating units
and 0.42 / 120 um integrating mirrors. The cmfb before it, with pairs of
800 um2 a device, read at most 1.34 mV over the same samples. The static
error is the integrating path's own offset, so its devices must grow.

The node 1 bench holds no grounded units, so it crosses well above node 1 of
the filter. At ff_cold it crosses at 62.6 kHz, the step peaks after 7.2 us
with 4.7 % overshoot, and the proportional-integral model reads a crossover
of 135 kHz from it: the step there holds a faster mode than the model
assumes, and rows cm_pm_step and cm_fc_step miss. cmfb_supply misses by
11 nA at ff_cold and cmfb_trim_range by 0.11 V at ss_hot.

The loop bench, nodes 1 to 5:

=========================  ======  ======  =======
figure                     tt      ss_hot  ff_cold
=========================  ======  ======  =======
cm_error_mv                0.082   0.275   0.176
cm_pm_deg                  77.9    83.3    69.3
cm_pm_swing_deg            78.7    82.2    51.2
cm_range_mv                0.685   0.957   0.468
cm5_pm_deg                 83.1    85.5    79.5
cm5_fc_khz                 13.9    8.37    24.4
cm5_overshoot_pct          8.2     10.6    9.2
cm5_peak_us                77.6    124.6   47.6
cm5_pm_step_error_deg      0.17    5.46    2.30
cm5_fc_step_ratio          1.36    1.46    1.53
=========================  ======  ======  =======

Node 1 holds the least margin at VCM at every corner. At 0.75 V
differential the margins fall at ff_cold to 65.6 degrees at node 1 and 51.2
at node 5, as the crossovers fall from 24 to 39 kHz to 5.8 to 7.5 kHz.
These margins hold each node on the loop bench with its neighbours ideal.
The whole filter at ff_cold with a DC differential input of 0.75 V is
unstable: a small common-mode disturbance grows and the nodes latch at the
rails.
