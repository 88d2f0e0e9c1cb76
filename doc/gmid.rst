gm/ID tables
============

`docladder gmid sweep` characterises nfet_g5v0d10v5 and pfet_g5v0d10v5 for
the sizing equations. Each device and corner is one ngspice process, which
loads the kit's models once. The deck holds one instance for every width and
channel length in parallel branches, each with its own 0 V ammeter, and
steps VGS, VDS and VSB in `.control` loops at the corner's temperature. The
tables are written to build/gmid/DEVICE_CORNER.npz.

Sweep
-----

=========  ==========================================================
axis       values
=========  ==========================================================
width      0.42, 1, 2, 5 and 10 um
length     0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10, 14, 20, 28, 40, 60
           and 100 um
VGS        0 to 3.3 V in 50 mV steps
VDS        0.1 to 3.3 V in 0.2 V steps, and 0 V for the triode table
VSB        0 to 1.0 V in 0.2 V steps, for both devices
VDS noise  0.4, 0.7, 1.0 and 1.3 V, and 0 V, for the noise tables
frequency  10 Hz, 100 Hz, 1 kHz and 10 kHz, for the noise tables
=========  ==========================================================

The kit's g5v0d10v5 models stop at L = 20.2 um. A channel longer than 20 um
is therefore swept as the gm_unit netlist draws it, a chain of
ceil(L / 20 um) equal pieces in series with their gates joined (28 um as two
of 14 um, 40 um as two of 20 um, 100 um as five of 20 um). The rule is the
one of docladder/devices.py, so a table length and a drawn device always
have the same pieces. The chain's gm, gds and gmbs are combined from the
pieces' operating points by solving the inner nodes from the source end up.
Its gate capacitance and noise are the sum of the pieces', its drain
capacitances are the top piece's and its source capacitances the bottom
piece's. The PMOS is biased with its source at 0 V and negative gate and
drain voltages, so its tables use the same magnitudes as the NMOS tables.
Every device or piece carries the drain and source diffusion of a single
finger as the layout generator draws it (0.29 um strips), so capbd and
capbs are those of a drawn finger.

Corners and temperatures: tt at 27 C, ss at 85 C, ff at -40 C, sf and fs at
27 C.

Tables
------

==============  ====================================  ==========================
name            content                               axes
==============  ====================================  ==========================
id gm gds gmbs  drain current, small-signal           width, length, VGS, VDS,
cgg cdd cdg     parameters, the charge derivatives    VSB
cds csg css     and junction capacitances that the
capbd capbs     phase estimate needs, magnitudes
gm_id gm_gds    gm/ID, gm/gds, ID/W (A/um) and gate   width, length, VGS, VDS,
id_w cgg_area   capacitance per area (F/um2)          VSB
gds0            channel conductance at VDS = 0, the   width, length, VG minus
                triode table of the degeneration      VS, VSB
                devices
sid             drain current noise (A2/Hz), all of   width, length, VGS, VDS
sid_thermal     it and the channel thermal part       noise, VSB, frequency
sid0            the same at VDS = 0                   width, length, VGS, VSB,
                                                      frequency
==============  ====================================  ==========================

Each file also names the device, the corner and its process and temperature,
the model library that was loaded, the units, the generator and the count of
model loads (one). A table swept before cdd, capbd and capbs were added still
reads, and a lookup of one of them fails with a line that asks for a new
sweep.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
ngspice prints as nan. Such an entry is stored as nan and never as a
density. In the tables of `make gmid` it occurs only in sid0 of the NMOS, at L = 1.5 um
and shorter and at high VGS: from VGS = 2.25 V at L = 0.5 um and tt, from
1.8 V at ff_cold and never for L = 2 um or longer. The degeneration devices
of gm_unit are 20 um long.

Lookup
------

`docladder.gmid.Table` reads one file. `lookup` interpolates the logarithm
of a quantity, linearly in VDS and VSB, in log(W) and log(L), and with a
Catmull-Rom cubic along VGS, because the currents and conductances change
exponentially below threshold and a straight line between 50 mV steps bends
their slope. In log(W) a quantity proportional to the width is exact between
tabled widths. `triode` reads gds0 by VG minus VS, and `noise` reads a density
at a tabled frequency and, for sid, at the device's own VDS, because a
device's noise at a given current changes with VDS and the tails of gm_unit
sit near 0.55 V.
`vgs_for_gm_id` finds the VGS of a given gm/ID on the falling side of the
curve. A point outside an axis, a gm/ID above the curve's peak, a frequency
that is not tabled and a nan anywhere among the neighbours of a point are
each refused with one line.

Checks
------

tests/test_gmid.py runs ngspice on a single device and compares it with the
committed case table tests/cases/gmid_nfet_g5v0d10v5_tt.npz. At W = 1 um
and (L, VGS, VSB) of (1 um, 1.0 V, 0 V), (20 um, 1.5 V, 0.6 V) and
(20 um, 2.5 V, 0 V), gm and gds at VDS = 1.1 V and the noise at 10 kHz and
VDS = 1.0 V agree within 2 %, which catches a factor of 2.

The chains are checked the same way. A fresh sweep with a 40 um length is
compared with its two 20 um devices in series, run directly with the gates
joined: at W = 1 um, VSB = 0.6 V and VGS of 1.5 V and 2.5 V, ID agrees within
1 %, and gm, gds at VDS = 1.1 V and the noise at 10 kHz within 2 %. The
chain's triode conductance is half that of one 20 um device within 1 %. The
combination of three unequal pieces is checked against a nodal solution with
the pieces in both orders, and the lengths 20 um (one piece), 20.01 um (two
of 10.005 um), 40.01 um (three) and 100 um (five) are checked against the
pieces the netlist draws.

The design review's probe of a degeneration device (W = 1 um, L = 20 um,
VSB = 0.6 V at tt, 1.2 uS near VGS = 1.277 V) reads 1.206 uS from the
triode table, 0.5 % away.

Run time
--------

The full sweep of both devices at five corners is ten ngspice processes and
ten model loads. The present axes add the 0.42 um width and the 60 and 100 um
chains to the four widths and the lengths up to 40 um of before the
band-switched cell. With them `make gmid` took 19 min 18 s on 8 cores,
against 243 s with the earlier axes. ngspice takes a limited number of
vectors in one save command and runs on without them when it refuses one, so
the sweep saves in chunks of 500 and a refused command fails the run.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
   * - `make gmid` on 8 cores
     - 1158 s
   * - `make gmid` on 8 cores, previous axes
     - 243 s
   * - `taskset -c 0,1 make gmid` on 2 cores, previous axes
     - 602 s
   * - `docladder gmid sweep --device nfet_g5v0d10v5,pfet_g5v0d10v5
       --corners tt --widths 0.42,1,2,5,10 --lengths 4,14,20,60 --jobs 2`
       on a shared machine
     - 63 s

CI runs `make gmid-reduced`, which must sweep both devices at tt over every
length of the adopted gm_unit: 4 um (cascodes), 14 um (input pair), 20 um
(degeneration and sources) and 40 um (tails). The 0.42 um width lets the
equations read the degeneration at its drawn width. Without it they scale a
1 um device, and `make check-predictions` still passes (Sizing).
