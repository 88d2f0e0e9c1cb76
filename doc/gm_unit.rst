gm_unit
=======

gm_unit is the unit transconductor of the leapfrog ladder. Twelve identical
cells realise the five integrators of lpf5_8k. An nfet_g5v0d10v5 pair with
split tails drives the two outputs, and two triode degeneration devices in
series between the pair's sources set Gm. Their gates take V_TUNE, so Gm rises
with V_TUNE. Cascoded pfet_g5v0d10v5 sources load the outputs, and their gates
are the CMFB input. The cell holds no bias generator. VBN, VCP and CMFB come
from tune_bias and the cmfb cell of the filter, and from ideal currents
through diode-connected replicas in the testbench.

The netlist cells/gm_unit.spice is rendered by `docladder netlist` from
design/lpf5_8k/gm_unit_sizes.toml, the design that `docladder size` chose.
That is the hand design of design/gm_unit/sizes.toml, which started the
study and was not beaten in it (doc/size.rst). Its junction areas and perimeters follow the
layout generator's diffusion geometry (doc/layout.rst), so the schematic and
the extracted netlist see the same source and drain junctions.

Ports
-----

=======  =========  ==================================================
port     direction  use
=======  =========  ==================================================
INP INN  input      differential input, common mode at VCM (1.65 V)
OUTP     output     sources current for a positive INP minus INN
OUTN     output     complement of OUTP
VTUNE    input      gate of the degeneration devices
VBN      input      gate of the tails, from an NMOS replica at 1.25 uA
VCP      input      gate of the PMOS cascodes
CMFB     input      gate of the PMOS sources
VDD VSS  supply     3.3 V and the substrate ground
=======  =========  ==================================================

Devices
-------

The sizes are hand choices from first-order equations and schematic sweeps
at three corners. `docladder size` kept them (doc/size.rst).

===========  ==========  ===========  ======  =============================
group        instances   W / L (um)   nf      bias at tt
===========  ==========  ===========  ======  =============================
input pair   MIP MIN     20 / 14      4       1.24 uA, gm/ID about 14
degeneration MDP MDN     1 / 10       1       VDS = 0, VSB about 0.54 V
tails        MTP MTN     3 / 20       1       1.24 uA
sources      MPP MPN     4 / 20       1       1.24 uA, gm/ID about 2.5
cascodes     MCP MCN     16 / 4       2       1.24 uA
===========  ==========  ===========  ======  =============================

Every channel is long. The tails and sources are kept at low gm/ID because
each adds 4kT gamma gm to the output current, which is referred to the input
by Gm squared. The tails' drain sits only 0.55 V above VSS at rest and about
0.3 V at the peak of a 1.0 Vpp differential input, which fixes their gm/ID
near 8. The input pair is long for its flicker noise and for the drain
resistance that sets the DC gain. It cannot be made much longer, because its
gate-drain transcapacitance gives Gm a phase lag that grows with W times L.
The cascodes are 4 um long because, in schematic sweeps with a scratch copy
of the bench during the hand sizing, 2 um cascodes limited the DC gain at
ss_hot to about 500 through their low intrinsic gain. The kit's g5v0d10v5 models stop at
L = 20 um.

The degeneration devices carry no DC current. At V_TUNE = 2.0 V each one
conducts about 4.5 uS at tt with its source-to-body bias of 0.54 V. Their
simulated channel noise is 0.80 to 0.83 of 4kT gds from V_TUNE = 2.0 V to
3.3 V at all three corners, with no negative density (second review, C4), as
printed by `docladder handcalc --corner tt ss_hot ff_cold --vtune V` for V of
2.0, 2.95 and 3.3.

Cell bench
----------

benches/gm_unit.sp is rendered by `docladder bench`. It instantiates two
cells. The first has its outputs held at VCM through 0 V ammeters, and its
differential output current is the Gm, noise and THD output. The second
drives 40 pF on each output with an ideal common-mode loop and is measured as
an integrator. V_TUNE is first bisected, in 16 AC steps, to the design Gm of
1.25 uS, and every figure but gm_us and gm_tune_ratio is taken there.

==============  ==============================================================
figure          definition
==============  ==============================================================
gm_us           Gm at 1 kHz at the nominal V_TUNE of 2.0 V
gm_tune_ratio   Gm at V_TUNE = 2.95 V over Gm at 1.7 V
vtune_v         V_TUNE that gives the design Gm; tune_ok is 0 when it is not
                bracketed by 1.7 V and 2.95 V
thd_pct         harmonics 2 to 9 of the output current over four periods of a
                1 kHz, 1.0 Vpp differential input, after 1 ms
vn_in_nv        input-referred noise density at 1 kHz
vn_in_uvrms     input-referred noise integrated from 100 Hz to 10 kHz
idd_ua          current through the 0 V ammeter in the cell's VDD, positive
a_dc            differential gain of the loaded cell at 1 mHz
phase_deg_7k    phase of the loaded cell at 6.98 kHz plus 90 degrees; positive
                is lead
lead_ns         phase of Gm at 6.98 kHz as a time constant; positive is lead
==============  ==============================================================

Results
-------

The table gives the extracted netlist (parasitics "rc") at each corner from
`make signoff`, which runs `signoff run signoff/lpf5_8k.toml`. The GDS of the
cell spans 93.93 um by 36.94 um (3469 um2, signoff's gm_unit.area_um2) and
carries 307.9 fF of extracted wiring.

=============  =============  ======  ======  =======
figure         row            tt      ss_hot  ff_cold
=============  =============  ======  ======  =======
gm_us          1 to 2 at tt   1.420   1.074   2.070
vtune_v        1.7 to 2.95    1.937   2.093   1.808
gm_tune_ratio  at least 2     5.90    5.61    6.17
thd_pct        at most 0.5    0.314   0.430   0.230
vn_in_nv       at most 450    386.3   369.8   413.2
vn_in_uvrms    at most 40     31.10   30.37   32.41
idd_ua         at most 2.6    2.476   2.482   2.467
a_dc           at least 2000  2330    2067    2612
phase_deg_7k   -0.05 to 0.05  -0.023  -0.029  -0.014
lead_ns        stretch, 10    -23.2   -27.3   -18.0
=============  =============  ======  ======  =======

The limits are the cell's share of the filter's budgets. The 2.6 uA, 2000
and 1.0 Vpp come from the filter's current budget and its DC-gain study. The
noise limits assume that about eight cells' worth of input noise reaches the
output, which keeps the filter under 120 uVrms. The THD limit is the filter's
target.

Gm lags by 18 to 27 ns because the input pair's gate-drain transcapacitance
feeds the input straight to the outputs, past the degeneration. The finite DC
gain adds a lead of about 0.035 degrees, so the integrator's excess phase is
a lag of only 0.014 to 0.029 degrees. A probe outside the flow, with ideal
cross-coupled capacitors (INP to OUTP and INN to OUTN) added to a scratch
copy of the schematic bench, moved the lag by 4 ns for every 10 fF, so about 55 fF would bring lead_ns inside 10 ns at every
corner. Whether to neutralise, or to shorten the pair at the cost of DC gain
and flicker noise, is left to the sizing step. It is listed on
signoff/pending.

Hand calculation
----------------

`docladder handcalc --corner tt ss_hot ff_cold` simulates the schematic at the
nominal V_TUNE of the sizes file in its nominal band, and prints each device's
gm, gmbs, gds, ID, VGS, VDS and VBS. The segments that the band turns on take
V_TUNE at their gates and the others 0 V. IBIAS flows through diode-connected
replicas of the tail, the source and the cascode. The tail replica is a chain
like the tails, and the source of the cascode replica sits cascode_head above
VCM. From the operating point, Gm of the degenerated half circuit is

    Gm = 0.5 gm1 Ys / (gm1 + gmb1 + gds1 + Ys),   Ys = sum(gds_degen) + gds_tail

where the sum runs over the SP side of every unit that is on. Each of these
devices conducts from SP to DM, the virtual ground of the differential half
circuit, at its real source-to-body bias. gds_tail is the output conductance
of the tail chain (MTPA, MTPB and MTPC in the hand start). The chain is
reduced from the bottom up, and a piece a over the part b below it has an
output conductance of gds_a gds_b / (gm_a + gmb_a + gds_a + gds_b). A chain
enters the noise sum as one device with the chain's gm. The input-referred
channel thermal noise adds each group's 4kT gamma gm (gamma = 2/3, and 4kT gds
for every degeneration device that is on) through its current division to the
output. ngspice's figure is the root sum of squares of all devices' channel
thermal contributions at 1 kHz in the same run, divided by its Gm. The check
fails when Gm differs by more than 10 % or the total noise by more than 20 %
in rms, which catches a factor of 2 in either.

The table gives the hand start at V_TUNE = 2.4 V in band 1 (two units on) from
`python3 -m docladder.cli handcalc --corner tt ss_hot ff_cold --sizes
design/gm_unit/hand_start.toml --netlist build/hand_start.spice`, with the
netlist rendered by `python3 -m docladder.cli netlist gm_unit --sizes
design/gm_unit/hand_start.toml --out build/hand_start.spice`.

=======  ===========  ==============  ===============  ==================
corner   Gm by hand   Gm by ngspice   thermal by hand  thermal by ngspice
=======  ===========  ==============  ===============  ==================
tt       1.1884 uS    1.1876 uS       227.2 nV/rtHz    229.4 nV/rtHz
ss_hot   0.8521 uS    0.8517 uS       316.2 nV/rtHz    321.5 nV/rtHz
ff_cold  1.8380 uS    1.8361 uS       146.8 nV/rtHz    147.4 nV/rtHz
=======  ===========  ==============  ===============  ==================

The total thermal noise agrees within 2 %, but the device groups do not. At tt
they read (hand against ngspice, nV/rtHz) 36.7 against 53.6 for the input
pair, 114.4 against 135.9 for the tails, 124.5 against 113.2 for the
degeneration and 147.2 against 135.9 for the sources. In power, the kit gives
the input pair about 2.1 times 4kT (2/3) gm, the tail chains about 1.4 times,
the PMOS sources about 0.85 times, and each degeneration device 0.83 of 4kT
gds (degen_noise_ratio), so the errors partly cancel in the total. A single
gamma of 2/3 is therefore not a good enough hand model for a per-group
comparison.

Common-mode sensitivity
~~~~~~~~~~~~~~~~~~~~~~~

gm_cm_pct is the change of Gm, in per cent, when the input common mode falls
by 10 mV at the tuned point. The op deck of `docladder handcalc` runs its AC
Gm a second time with only the inputs moved to VCM - 10 mV. The held outputs,
the cascode reference and the other biases stay at VCM. By hand, the pair's
sources follow the fall with the source-follower gain

    a = gm1 / (gm1 + gmb1 + gds1 + gds_tail)

and three groups of the half circuit change as they do.

* Every degeneration device that is on sees VG - VS rise by a times 10 mV and
  its VSB fall by as much. It is read in the triode table (gds0).
* The top node of the tail chain falls with the sources. The chain is read as
  its top piece over the rest of the chain, which the sweep draws exactly as
  the cell does (40 um as two pieces of 20 um in the hand start). The node
  between the two parts moves by gds_a / (gm_a + gmb_a + gds_a + gds_rest) of
  the fall, both parts are read again at their moved biases, and the chain's
  output conductance is reduced from them as above. The lower pieces sit at
  VDS = 0.06 to 0.12 V, below the table's first VDS of 0.1 V, so they are
  read together. The top piece sits at VDS = 0.36 V, near the edge of
  saturation, where its gds rises steeply as VDS falls.
* The pair's VGS falls by (1 - a) times 10 mV, and its VSB falls and VDS
  rises by a times 10 mV. The pair is read at the current that the tail
  passes, its ID at VCM less gds_tail times the sources' fall, because the
  table's small error in ID after the move would otherwise show up as a change
  of gm.

The operating point at VCM gives every starting bias, and the tables of
`docladder gmid sweep` for nfet_g5v0d10v5 at the corner's process give every
change. The moved operating point of ngspice is not read. Each group's
conductances at VCM are scaled by the table's ratio of after to before, and
the three are carried to Gm through the half circuit together. A device
narrower or wider than the tabled widths (1 to 10 um in the default sweep) is
read at the nearest one and scaled by its own width. The command stops
with one line when a table is missing (naming the sweep to run), when its
lengths leave out the degeneration's, the pair's or either part of the tail
chain, and when a bias before or after the move is off the table (naming the
group). A tail of four or more pieces is refused this way, because its rest
is longer than the 40 um that a sweep can hold. The hand and ngspice figures
must agree within 30 % of ngspice's, which still catches a factor of 2 or a
wrong sign.

The figures are from the same run as the table above, with the tables of
`python3 -m docladder.cli gmid sweep --device nfet_g5v0d10v5 --corners
tt,ss,ff --jobs 3` at the sweep's default widths and lengths. Each group's
share is the change of Gm with that group moved alone, in points of per cent.

=======  ======  ============  ======  ======  =======  =======  ======
corner   a       degeneration  tail    pair    by hand  ngspice  error
=======  ======  ============  ======  ======  =======  =======  ======
tt       0.7484  +0.983        +0.178  -0.086  +1.072   +1.075   -0.3 %
ss_hot   0.7457  +0.964        +0.407  -0.082  +1.287   +1.301   -1.0 %
ff_cold  0.7498  +0.975        +0.061  -0.094  +0.941   +0.935   +0.6 %
=======  ======  ============  ======  ======  =======  =======  ======

The check passes at every corner. The shares add up to the whole within
0.003 points. By the table, the tail chain's output conductance rises by 8.9,
9.1 and 8.2 % at tt, ss_hot and ff_cold. Its share therefore follows its part
of Ys, which is 2.3 % at tt, 5.1 % at ss_hot (0.132 uS of 2.585 uS) and 0.9 %
at ff_cold.

A probe outside the flow printed the operating point of a scratch copy of the
op deck again at VCM - 10 mV, and put each group's simulated change through
the same half circuit. With all three changes, the half circuit gives
ngspice's gm_cm_pct within 0.001 points. By group, the table reads the
degeneration about 3 % high, the tail chain 9 to 13 % low and the pair's
share 8 to 20 % too large, and these errors partly cancel. The tail chain's
output conductance rose by 10.0, 10.0 and 9.4 % in the probe. The table holds
VDS in steps of 0.2 V, and its interpolation between 0.3 and 0.5 V flattens
the steep rise of the top piece's gds near the edge of saturation.

=======  ======================  ======================  ======================
corner   degeneration            tail                    pair
         (table, probe)          (table, probe)          (table, probe)
=======  ======================  ======================  ======================
tt       +0.983, +0.954          +0.178, +0.200          -0.086, -0.077
ss_hot   +0.964, +0.931          +0.407, +0.449          -0.082, -0.076
ff_cold  +0.975, +0.945          +0.061, +0.070          -0.094, -0.078
=======  ======================  ======================  ======================
