lpf5_8k
=======

lpf5_8k is the whole filter: twelve gm_unit cells wired as the fifth-order
leapfrog ladder, one cmfb for each of the five integrator nodes, one
tune_bias that biases and tunes every cell, and the floating capacitors
cap_c1 to cap_c5. Node 1 also carries two kit MIM units from each side to
VSS. The block holds no ideal element. It exists as a schematic only, and
its layout is the pending row docladder:cell:lpf5_8k.

The netlist cells/lpf5_8k.spice is rendered by `docladder netlist lpf5_8k`
from design/lpf5_8k/lpf5_8k_adopted.toml, which gives the ladder's order and
the grounded units of each node. The cells and their nets come from the
ladder's own cell list (docladder/ladder.py), the one that the ladder model
of the prototype study uses, so the schematic and the model cannot disagree
on a sign. Node k is the pair of nets NkP and NkN, and the last node is the
output pair OUTP and OUTN.

Pins
----

===========  =========  ==========================================================
pin          direction  use
===========  =========  ==========================================================
VDD, VSS     supply     3.3 V and the substrate ground
INP, INN     input      differential input, common mode at VCM
OUTP, OUTN   output     differential output, node 5, 1 pF load on each in the
                        benches
VCM          input      common-mode reference, 1.65 V, gate load only
IBIAS        input      reference current of 1.25 uA into tune_bias
ICTRL        input      control current into tune_bias, ICTRL_MIN to ICTRL_MAX
BAND0,       input      static 3.3 V logic, band select
BAND1
===========  =========  ==========================================================

Schematic
---------

Every gm_unit takes VTUNE, VSEG0, VSEG1, VBN and VCP from XBIAS, and the
CMFB pin of every cell that writes node k takes the line CMk of that node's
cmfb (XCMk). A termination is a cell whose outputs are its own inputs,
crossed, and a backward coupling writes its node crossed.

=============  =========  ==============  ==============  =====
instance       cell       inputs          outputs         CMFB
=============  =========  ==============  ==============  =====
XIN1, XIN2     gm_unit    INP, INN        N1P, N1N        CM1
XTERM1         gm_unit    N1P, N1N        N1N, N1P        CM1
XBACK1         gm_unit    N2P, N2N        N1N, N1P        CM1
XFWD2          gm_unit    N1P, N1N        N2P, N2N        CM2
XBACK2         gm_unit    N3P, N3N        N2N, N2P        CM2
XFWD3          gm_unit    N2P, N2N        N3P, N3N        CM3
XBACK3         gm_unit    N4P, N4N        N3N, N3P        CM3
XFWD4          gm_unit    N3P, N3N        N4P, N4N        CM4
XBACK4         gm_unit    OUTP, OUTN      N4N, N4P        CM4
XFWD5          gm_unit    N4P, N4N        OUTP, OUTN      CM5
XTERM5         gm_unit    OUTP, OUTN      OUTN, OUTP      CM5
XCM1 to XCM5   cmfb       node k, VCM     CMk
XC1 to XC5     cap_ck     node k
XG1P0, XG1P1,  MIM unit   N1P or N1N      VSS
XG1N0, XG1N1   20 x 20
XBIAS          tune_bias  IBIAS, ICTRL,   VTUNE, VSEG0,
                          BAND0, BAND1,   VSEG1, VBN,
                          VCM             VCP, VBPC
=============  =========  ==============  ==============  =====

Node 1 is written by four cells and so drives eight source gates from CM1,
where nodes 2 to 5 are written by two cells each. Its common-mode loop crossed
at 57 kHz with 53 degrees of margin in the loop bench (scratch runs of the
cmfb study), against 11 to 37 kHz at the other nodes. Two grounded units a
side (1.62 pF to VSS on each net) brought it to 21 kHz and 77 degrees at tt.
They carry no differential signal and add half their value, 0.81 pF, to the
differential parasitic capacitance of node 1, which the capacitor plan
subtracts from C1 (capacitor arrays document, section Node parasitics).

Benches
-------

The filter has three benches, each rendered by `docladder bench lpf5_8k
--variant VARIANT` and run by signoff at tt, ss_hot and ff_cold on the
schematic.

=========================  ========  ===================================================
bench                      variant   contents
=========================  ========  ===================================================
benches/lpf5_8k_loops.sp   loops     the five common-mode loops, each node on its own
                                     cells and tune_bias (cmfb document, section Loop
                                     bench)
benches/lpf5_8k_tones.sp   tones     the whole filter, tuned, under 1 kHz tones
benches/lpf5_8k_settle.sp  settle    the whole filter, tuned, through supply ramps, a
                                     forced latch, an overload and an input
                                     common-mode step
=========================  ========  ===================================================

In the tones and settling benches VDD is 3.3 V, VCM 1.65 V, IBIAS 1.25 uA
and ICTRL come from ideal sources through 0 V ammeters, and each output
carries 1 pF to ground. A copy of one tail chain of gm_unit, on the
filter's VBN with its drain on a voltage source, sits beside the block in
the tones bench.

Tuning
~~~~~~

Both benches tune the filter first, with the same macro
(docladder/templates/lpf5_8k_tune.sp.j2). With ICTRL at ICTRL_MAX the
lowest band whose -3 dB frequency reaches 1.134718 times 8 kHz is chosen,
and ICTRL is then bisected in log(ICTRL) for at most 24 steps. Each step
reads the -3 dB crossing from 21 AC points within 5 % of the target, and the
tuning stops when the cutoff (the crossing over 1.134718) lies within 4 Hz of
8 kHz. At a held band and ICTRL the cutoff follows the temperature through
the degeneration's mobility, so the filter must be tuned again at its
operating temperature; the ripple row holds after such tuning. tune_ok is 0
when no band reaches the target, when the band's cutoff at ICTRL_MIN
already lies above it, when the steps run out, or when the gain crosses
-3 dB more than once in a window. An operating point at the tuned
ICTRL then prints cm_error_mv, the largest static common-mode error of the
five nodes.

Tones
~~~~~

From the tuned point the bench reads the gain at 1 kHz and sets the input of
three tones so that the differential output swings 0.3, 1.0 and 1.5 Vpp. Each
tone runs 6 ms from the operating point with a largest step of 1 us, and
writes the differential output, the common mode of every node against VCM
and the lowest of the 24 pair-source nodes of the twelve cells. The tail
copy is then set to the pair sources' voltage at the operating point and to
their lowest voltage after 2 ms of the 1.5 Vpp tone, and the loss of its
current between the two is tail_droop_pct.

`python3 -m docladder.cm_tones` runs after the deck under signoff. A node's
offset is its common mode averaged over the four whole periods from 2 to
6 ms, its ripple the peak to peak from 5 to 6 ms, its growth that ripple over
the peak to peak from 2 to 3 ms, and its excursion its largest distance from
VCM after 1 ms. THD takes harmonics 2 to 9 of the differential output by a
DFT of the same four periods, resampled to 1000 points a period.

==================  ==========================================================
figure              definition
==================  ==========================================================
tail_droop_pct      current lost by the tail copy at the lowest pair source of
                    the 1.5 Vpp tone, against the operating point
cm_offset_mv        largest node offset over the three tones
thd_03_pct,         THD at 0.3, 1.0 and 1.5 Vpp
thd_10_pct,
thd_15_pct
cm_excursion_mv     largest node excursion over the three tones
cm_ripple_mv        largest node ripple at 1.0 Vpp
cm_growth           largest node growth over the three tones, to two decimals
==================  ==========================================================

A common mode that sits off VCM changes Gm through the degeneration's body
effect, so a ripple or growth taken there says nothing about the designed
point. The script therefore withholds cm_ripple_mv and cm_growth whenever
cm_offset_mv exceeds 2 mV, and prints a line that names the node and the
tone. A withheld figure fails its row. The growth is rounded to two decimals
because halving the 1 us step moved it by up to 0.0017, and a steady ripple
must read 1.00.

Settling
~~~~~~~~

After the tuning the bench runs one transient from every node at 0 V, with
the band and ICTRL held and IBIAS and ICTRL scaled with the supply so that no
current is forced into an unpowered block. The disturbances follow each
other, and each is followed by a window from 2.0 to 2.2 ms after it ends.

======================  =====================================================  ================
window                  disturbance                                            window (ms)
======================  =====================================================  ================
cm_settle_ramp_fast_mv  VDD from 0 to 3.3 V in 20 us                           2.02 to 2.22
cm_settle_ramp_slow_mv  VDD down in 20 us, off for 0.2 ms, up again in 1 ms    5.44 to 5.64
cm_settle_latch_mv      both sides of every node forced for 50 us through      7.691 to 7.891
                        10 ohm to the latched state recorded before the cmfb
                        redesign (VCM - 0.47, + 1.56, - 1.30, + 1.54 and
                        - 0.36 V, nodes 1 to 5)
cm_settle_overload_mv   INP at VDD and INN at VSS for 1 ms                     10.892 to 11.092
cm_settle_step_mv       both inputs stepped 100 mV above VCM, held to the end  13.093 to 13.293
======================  =====================================================  ================

Each window figure is the largest distance of any node's common mode from
VCM inside it, and cm_settle is 1 only when every window stays within 4 mV.
The transient uses a largest step of 2 us and a vntol of 0.1 mV, because with
the supply off the step fell to nanoseconds at the default of 1 uV.

Operating point
~~~~~~~~~~~~~~~

ngspice reaches the filter's operating point only now and then. Its direct
Newton iteration fails from the default start, and so, at some corners and
ICTRL values, do its gmin and source stepping. It then falls back on a
transient of 10 us from the sources at full value and takes the end of it as
the operating point. The cmfb integrators need milliseconds, so that end is
no operating point at all. In scratch runs of the tones bench's deck with
KLU, on an extracted gm_unit left from an earlier layout of the cell, at tt, ss_hot and ff_cold, each at ICTRL of 0.3, 0.62, 1.0 and 1.3 uA,
9 of the 12 operating points came from the fallback with a node shunt of
1e14 ohm and 6 of 12 with 1e13 ohm. Every fallback left node 1 1.1 to 1.6 V
from VCM, and every converged point held it within 0.4 mV. Which points
fall back changed with the node shunt, the nodesets and the linear solver,
and no option of ngspice that was tried removed the fallback.

The tones bench therefore runs its tones only from a tuned working point:
tune_ok must be 1 and every node must lie within 50 mV of VCM at the tuned
operating point. Otherwise the deck prints one line starting "no working
point:", and `python3 -m docladder.cm_tones` withholds every tone figure,
so the rows fail. The loop bench holds each node's differential on a source
and reached every operating point by gmin or source stepping in the runs
above. The three filter benches use KLU, ngspice's sparse solver. On the loop
bench at ff_cold it read the same static error and the same margins at 0 V
differential as the default solver, to 0.0001 degree, and on the loop
bench's deck at tt its first operating point took 13 s against 56 s (scratch
runs side by side, with the same earlier extracted gm_unit).

Start-up
~~~~~~~~

After the first supply ramp of the settling bench the nodes take a latched
pattern: nodes 1, 3 and 5 near VSS and nodes 2 and 4 near VDD. A node near
VSS turns off the input pairs of the cells it drives, so the nodes that those
cells write lose their pull-down and rise to VDD, and a node near VDD holds
the pairs that read it fully on. The pattern is no operating point. In the
settling bench at tt of the CI run on commit 900b2ef the odd nodes drift
back from VSS over 4 ms, and between 6.3 and 6.7 ms after the start the
pattern flips: nodes 2 and 4 fall near VSS, node 3 rises near VDD, and nodes
1 and 5 come within 1 mV of VCM. It flips again near 12 ms. This is a
relaxation paced by the cmfb integrators.

The cause is the cmfb's reach. Its proportional path is linear to about
0.3 V and moves the diode's current by about 12 nA at tt, some 4 % of its
0.32 uA, so only the integrator can turn the sources far, and it slews at
about 0.3 V/ms (about 1 nA from the integrating mirrors into the 3.2 pF of
INT; hand estimates from the mirror ratio and the sensor's tail). An
integrator that has wound against a railed node needs milliseconds to come
back, and in that time the node's neighbours rail. In a scratch transient of
the loop bench at tt, with the same earlier extracted gm_unit, a writer of every node with its inputs at VSS left
nodes 2 to 5 1.47 V above VCM 1 ms later, and they settled within 3 ms. In a
snapshot of the latch at tt, with the same earlier cells, node 1 sat at
0.02 V with its integrator at 0.43 V against 2.24 V at the working point,
while its sensor read the node as low, as it should.

A first attempt added such a large-signal path to each cmfb: a 2 / 2 um pfet
on each side from CMk to VSS, its gate on the node and its body on CMk, off
inside the signal swing. In a scratch run of the settling bench at tt on
the cells of the CI run on commit 702c54b, with the pfets added to the
netlist by hand, the windows read 1005, 983, 836, 1555 and 1528 mV against
about 1650 mV without them, so cm_settle stayed 0, and the tones bench at
tt still found no working point. It was not kept. Clamps that keep INT
within a few hundred mV of its working range (2.0 to 2.5 V over the corners
in the node 1 bench), so that no integrator winds far, are the next
attempt.

Rows
----

==========================  ===============  ===========  ==========================
row                         figure           limit        judged
==========================  ===============  ===========  ==========================
lpf5_8k_tail_droop_pct      tail_droop_pct   at most 1 %  on the schematic, row
                                                          fails until the layout
lpf5_8k_cm_ripple_mv        cm_ripple_mv     at most 2 mV as above
lpf5_8k_cm_growth           cm_growth        at most 1.0  as above
lpf5_8k_cm_settle           cm_settle        at least 1   as above
==========================  ===============  ===========  ==========================

The loop rows of the filter (cm_pm_deg, lpf5_8k_cm_pm_swing_deg,
lpf5_8k_cm_range, lpf5_8k_cm_error_mv and node 5's step rows) are given in
the cmfb document, section Rows.

Results
-------

The figures are from the whole `signoff run signoff/lpf5_8k.toml` of the CI
run (`.ci/run`) on a clone of commit 702c54b, on two cores, with the
extracted gm_unit and the schematics of the other cells, unless a line says
otherwise. That run took 2655 s in all, 2355 s of it in the spec check, and
the loop bench alone 1152, 371 and 1422 s at tt, ss_hot and ff_cold.

==========================  ==================  ======  ======  =======
figure                      limit               tt      ss_hot  ff_cold
==========================  ==================  ======  ======  =======
cm_error_mv                 at most 2 mV        0.082   0.275   0.176
cm_pm_deg                   at least 60 deg     77.9    83.3    69.3
cm_pm_swing_deg             at least 45 deg     78.7    82.2    51.2
cm_range_mv                 at most 2 mV        0.685   0.957   0.468
cm5_pm_step_error_deg       at most 15 deg      0.17    5.46    2.30
cm5_fc_step_ratio           1.2 to 2.4          1.36    1.46    1.53
tune_ok (tones bench)       (printed)           0       0       0
cm_error_mv (tones bench)   (no working point)  1627    1566    1628
cm_settle                   at least 1          0       0       0
==========================  ==================  ======  ======  =======

Since commit 039d1e7 the loop bench takes its rail points by source stepping
first (cmfb document, section Loop bench). The CI run on commit 900b2ef
printed every figure of the table again, to the digits given, with
cm_range_mv 0.955 mV at ss_hot; it took 2004 s in all, 1726 s of it in the
spec check, and the loop bench 693, 376 and 875 s. Scratch runs of the same
way outside CI's environment read cm_range_mv 1.461 mV at tt, so the figure
is known to about 0.8 mV, the reach of ngspice's tolerance.

The least margins sit at node 1 at 0 V differential and at node 5 at 0.75 V
differential. At ff_cold the loops cross at 24 to 39 kHz with the nodes at
VCM and at 5.8 to 7.5 kHz at 0.75 V differential.

The tones bench found no working point at any corner: every tuning step
fell back on ngspice's transient, the tuning ended with tune_ok = 0, and the
tuned operating point left a node 1.57 to 1.63 V from VCM, so no tone ran
and every tone figure was withheld. Scratch runs of the same decks without
KLU ended the same way at tt and ss_hot. The rows lpf5_8k_tail_droop_pct,
lpf5_8k_cm_ripple_mv and lpf5_8k_cm_growth therefore have no figure, and
stand on signoff/pending. Started from its working point and tuned to
8 kHz, the schematic filter misses the THD row at ss_hot, where the third
harmonic dominates, and meets it at tt and ff_cold; the tones bench finds no
working point of its own.

The settling bench read every window 1.55 to 1.65 V from VCM at every
corner, the latched pattern of section Start-up, so cm_settle is 0.
