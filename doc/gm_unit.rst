gm_unit
=======

gm_unit is the unit transconductor of the leapfrog ladder. Twelve identical
cells realise the five integrators of lpf5_8k. An nfet_g5v0d10v5 pair with
split tails drives the two outputs, and a triode degeneration between the
pair's sources sets Gm. A kit MIM unit from each source node to VSS sets the
phase of Gm. The degeneration is built from identical units, each
two devices in series from SP to the shared middle node DM and from DM to SN.
The units form three segments. The base segment's gates take V_TUNE, and the
gates of the two band segments take VSEG0 and VSEG1, which tune_bias will
switch between V_TUNE and VSS by BAND0 and BAND1. Gm rises with V_TUNE within
a band and with the band. Cascoded pfet_g5v0d10v5 sources load the outputs,
and their gates are the CMFB input. The cell holds no bias generator. VBN,
VCP and CMFB come from tune_bias and the cmfb cell of the filter, and from
ideal currents through diode-connected replicas in the testbench.

The netlist cells/gm_unit.spice is rendered by `docladder netlist gm_unit`
from design/lpf5_8k/gm_unit_adopted.toml, the sizes that the filter adopts.
They are the hand start design of design/gm_unit/hand_start.toml, whose
tails and lead capacitors were changed by hand after the sizing study for
the common-mode loops of the filter. A channel longer than 20 um, where the
kit's models stop, is drawn as a chain of equal devices in series, so the
tails (40 um) are chains of two. The junction
areas and perimeters follow the layout generator's diffusion geometry
(gm_unit layout), so the schematic and the extracted netlist see the same
source and drain junctions.

Ports
-----

=========  =========  ====================================================
port       direction  use
=========  =========  ====================================================
INP INN    input      differential input, common mode at VCM (1.65 V)
OUTP       output     sources current for a positive INP minus INN
OUTN       output     complement of OUTP
VTUNE      input      gate of the base segment
VSEG0      input      gate of the band0 segment, V_TUNE in bands 1 and 3
VSEG1      input      gate of the band1 segment, V_TUNE in bands 2 and 3
VBN        input      gate of the tails, from an NMOS replica chain at IBIAS
VCP        input      gate of the PMOS cascodes, referred to VCM
CMFB       input      gate of the PMOS sources
VDD VSS    supply     3.3 V and the substrate ground
=========  =========  ====================================================

Devices
-------

===============  ====================  ================  ===  ==========================
group            instances             W / L (um)        nf   bias at tt
===============  ====================  ================  ===  ==========================
input pair       MIP MIN               20 / 14           4    1.28 uA
degeneration     MDP0-3 MDN0-3         0.42 / 20 a unit  1    VDS = 0, VSB 0.54 V
tails            MTPA-B MTNA-B         24 / 40 (2 x 20)  1    1.28 uA
sources          MPP MPN               8 / 20            1    1.27 uA
cascodes         MCP MCN               16 / 4            2    1.27 uA
lead capacitors  CKP CKN               5.0 x 5.0 MIM     1    SP and SN to VSS
===============  ====================  ================  ===  ==========================

The currents are from the operating point of `python3 -m docladder.cli
handcalc --corner tt` (build/handcalc/tt/op.out) on commit cef5535. A lead
capacitor is 53.0 fF at the kit model's typical value, with its top plate on
the source node.

The segments hold one (base), one (band0) and two (band1) units, so the four
bands turn on 1, 2, 3 and 4 units. V_TUNE runs from 2.0 V to 2.95 V in every
band. At tt the degeneration's overdrive (VGS minus VTH of MDP0, with its
source-to-body bias of 0.54 V) spans 0.47 V to 1.42 V over that range. The
overdrive at the tuned point is 0.93 V at tt (band 1), 1.10 V at ss_hot
(band 2) and 0.94 V at ff_cold (band 0), against about 0.31 V at the
ff_cold tuned point of the first cell, whose single degeneration device had to
span the corners with V_TUNE alone. These overdrives are from an operating
point of a scratch copy of the schematic bench at the bench's tuned V_TUNE.

The tails must hold their current while the pair's sources swing, because
the common-mode loops of the filter take the tail current as given. The
earlier tails, chains of three 6 / 20 um pieces in strong inversion, left
saturation when a source fell at the signal peak. At 1.5 Vpp and the tuned
point the source falls from 0.54 V to 0.33 V at tt, and that chain lost
7.7 % of its current (7.1 % at ss_hot and 7.9 % at ff_cold). The tails are
now chains of two 24 / 20 um pieces in moderate inversion, which lose 0.79 %,
0.58 % and 1.07 % over the same swing (0.540 V to 0.323 V at tt, 0.570 V to
0.377 V at ss_hot and 0.503 V to 0.267 V at ff_cold). These figures are from
scratch copies of the schematic bench of commit cef5535, and of commit
6a46a9d for the earlier tails, with a copy of the tail chain on VBN whose
drain was held at the source's voltage at rest and at its lowest voltage in
the 1.5 Vpp run. Their noise is larger, and the density at 1 kHz reads
324.6 nV/rtHz at tt (Results) against 270.8 with the earlier tails.

`docladder handcalc-droop` (`make handcalc-droop`, run by CI) gives a second
opinion on the droop at tt. From the nfet table of `make gmid-reduced`, which
must hold the 20 um piece length, it finds the gate voltage at which the tail
chain carries IBIAS with its drain at 0.54 V. The node between the two pieces
is solved so that both pieces carry the same current. On that gate the
chain's current is found again with its drain at 0.33 V. The same chain is
then run in ngspice at tt on the gate of a diode-connected replica at IBIAS,
with its drain held at the two voltages in turn. The table gives
`python3 -m docladder.cli handcalc-droop` on commit 20d436a.

=============================  ==========  ==========
figure                         hand        ngspice
=============================  ==========  ==========
VBN                            1.0022 V    1.0005 V
middle node, drain at 0.54 V   0.05633 V   0.05679 V
middle node, drain at 0.33 V   0.05580 V   0.05628 V
droop                          0.755 %     0.724 %
=============================  ==========  ==========

The check fails when the two droops differ by more than 25 % of ngspice's,
which is half of the -50 % that a factor of 2 low gives. A swapped sense
gives -200 %. With `--vlow` from 0.2 V to 0.5 V, one run a point, the hand
figure lies 1.4 % to 9.3 % above ngspice's.

The lower piece sits at VDS = 0.056 V, below the table's first VDS of 0.1 V,
and the upper piece's VDS falls to 0.27 V, inside the table's steepest step.
A piece is therefore read between two VDS points of the table by a curve
through their ID and gds, with zero current and gds0 at VDS = 0. Where the
four values allow it, the curve is a + c VDS - b exp(-VDS / lambda), the
approach to saturation in moderate inversion, and elsewhere it is a cubic. A
probe outside the flow ran one 10 / 20 um piece at VGS = 0.94 V in ngspice
from VDS = 0.1 V to 0.3 V, against the table of `make gmid-reduced` on the
same commit. The curve read it within 0.37 %, and the table's own
interpolation, linear in log ID, up to 10 % low, which is more than the droop
itself. The hand VBN sits 1.7 mV above ngspice's for two reasons. The table
holds VSB in steps of 0.2 V and reads the upper piece about 3 % low at its VSB
of 0.057 V in the same probe. The hand gate is also taken with the drain at
0.54 V, where the replica's drain is at its gate, so the chain in ngspice
carries 1.2768 uA at 0.54 V against the 1.28 uA of IBIAS.

With the new tails alone Gm lags at 6.98 kHz. lead_ns reads -14.1, -16.9 and
-9.9 ns at tt, ss_hot and ff_cold and phase_deg_7k -0.0006, -0.0028 and
+0.0055 degrees, from `signoff sim signoff/lpf5_8k.toml gm_unit --schematic`
on a scratch copy of commit cef5535 with CKP and CKN removed from the netlist.
The lead capacitors put the lead back. With 5.5 um capacitors the schematic
of that commit read -0.28, -1.92 and +2.87 ns and 0.034, 0.035 and 0.038
degrees in the same command. They have been 5.0 um since commit 44815bc,
which leaves the extracted cell more room in phase_deg_7k (Results). A MOS capacitor was not used, because the kit gives a fully-on
g5v0d10v5 device negative thermal noise, which corrupts the noise analysis.
IBIAS is 1.28 uA, which keeps the cell at 2.54 uA, under its 2.6 uA supply
row. The cascode
bias is referred to VCM: in the bench the replica's source sits 0.65 V above
VCM, so the cascodes' sources sit near VCM + 0.65 V whatever VDD is. The
sources are 8 um wide, which lowers their saturation voltage, so that at
ff 85 C and VDD = 3.0 V, with about 0.7 V across them, the DC gain holds
(Corner crossings).

Cell bench
----------

benches/gm_unit.sp is rendered by `docladder bench gm_unit`. It instantiates
two cells. The first has its outputs held at VCM through 0 V ammeters, and its
differential output current is the Gm, noise and THD output. The second
drives 40 pF on each output with an ideal common-mode loop to a reference
(VCM, or VCM +- 0.25 V) and is measured as an integrator. The segment gates
follow V_TUNE through controlled sources whose gain (0 or 1) selects the band.
A kit MIM unit of 20 um by 20 um is measured at 1 kHz, and its capacitance at
the corner over the typical capacitance of the kit's model (812.045 fF, from
the kit's nominal parameters) is c_ratio. The tuned Gm is the design Gm times
c_ratio, because the filter holds Gm over C.

Every tuning picks the lowest band whose Gm at the top of the V_TUNE range
reaches the target, and then bisects V_TUNE in 16 AC steps. A target that no
band reaches, or that the bisection leaves within 1 mV of a range end, prints
its ok figure as 0. The existing rows are taken at the design Gm of 1.25 uS,
and the new rows at the tuned Gm. The range ends are the specification's
tuning range for its 8 kHz cutoff: 6 kHz (0.75 of the tuned Gm) must be
reachable at the bottom of the lowest band, and 10 kHz (1.25 times) at the
top of the highest. Their distortion is taken where the tuning would sit.

================  ============================================================
figure            definition
================  ============================================================
idd_ua            current through the 0 V ammeter in the cell's VDD, positive
c_ratio           MIM unit capacitance at the corner over the typical one
gm_us             Gm at 1 kHz at the nominal V_TUNE (2.4 V) in band 1
gm_tune_ratio     Gm at the top of V_TUNE over Gm at its bottom, band 1
band_v, vtune_v   band and V_TUNE of the design Gm; tune_ok is 0 when it is not
                  reached inside the range
thd_pct           harmonics 2 to 9 of the output current over four periods of a
                  1 kHz, 1.0 Vpp differential input, after 1 ms, design Gm
vn_in_nv          input-referred noise density at 1 kHz, design Gm
vn_in_uvrms       input-referred noise from 100 Hz to 10 kHz, design Gm
a_dc              differential gain of the loaded cell at 1 mHz, design Gm
phase_deg_7k      phase of the loaded cell at 6.98 kHz plus 90 degrees; positive
                  is lead
lead_ns           phase of Gm at 6.98 kHz as a time constant; positive is lead
gm_tuned_us       the tuned Gm; band_tuned, vtune_tuned_v and tuned_ok as above
thd_tuned_pct     thd_pct at the tuned point; thd_tuned_15_pct at 1.5 Vpp
vn_tuned_nv       vn_in_nv and vn_in_uvrms at the tuned point
a_dc_tuned        a_dc at the tuned point; a_dc_low and a_dc_high with the
                  outputs held at VCM - 0.25 V and VCM + 0.25 V
gm_cm_pct         change of Gm in per cent when the input common mode falls by
                  10 mV at the tuned point
range_low_ok      1 when Gm at the bottom of band 0 is at most 0.75 times the
                  tuned Gm; range_high_ok when band 3 at the top reaches 1.25
thd_low_pct       thd_pct at 0.75 and 1.25 times the tuned Gm, in the band the
thd_high_pct      tuning picks (band_low, band_high, vtune_low_v, vtune_high_v)
================  ============================================================

Results
-------

The tables give the extracted netlist (parasitics "rc") at each corner from
the whole `signoff run signoff/lpf5_8k.toml` of the CI run (`.ci/run`) on a
clone of commit 702c54b. The GDS of the cell spans 123.45 um by 58.06 um
(7166.9 um2, signoff's gm_unit.area_um2) and carries 434.6 fF of extracted
wiring. The first table holds the rows at the
design Gm of 1.25 uS, as the first cell was judged.

=============  ==============  ======  ======  =======
figure         row             tt      ss_hot  ff_cold
=============  ==============  ======  ======  =======
gm_us          1 to 2 at tt    1.168   0.819   1.822
band_v         (printed)       1       2       0
vtune_v        (printed)       2.474   2.488   2.648
gm_tune_ratio  at least 2      2.56    2.56    2.52
thd_pct        at most 0.5     0.330   0.404   0.250
vn_in_nv       at most 450     324.6   327.5   322.3
vn_in_uvrms    at most 40      29.56   30.04   29.00
idd_ua         at most 2.6     2.545   2.546   2.541
a_dc           at least 2000   2261    2014    2524
phase_deg_7k   -0.05 to 0.05   0.036   0.035   0.042
lead_ns        stretch, 10     0.16    -2.07   3.86
=============  ==============  ======  ======  =======

The second table holds the rows at each corner's tuned point and the range
ends.

================  ==================  ======  ======  =======
figure            row                 tt      ss_hot  ff_cold
================  ==================  ======  ======  =======
c_ratio           (printed)           1       1.1255  0.8816
gm_tuned_us       (printed)           1.250   1.407   1.102
band_tuned        (printed)           1       2       0
vtune_tuned_v     (printed)           2.474   2.648   2.497
tuned_ok          at least 1          1       1       1
thd_tuned_pct     at most 0.3         0.330   0.560   0.152
thd_tuned_15_pct  at most 1           0.998   1.662   0.475
vn_tuned_nv       at most 450         324.6   292.4   365.2
vn_tuned_uvrms    at most 40          29.56   26.78   32.86
a_dc_tuned        at least 2000       2261    2035    2457
a_dc_low          at least 1000       1630    1373    1866
a_dc_high         at least 1000       2517    2433    1793
gm_cm_pct         (printed)           0.83    0.63    0.86
range_low_ok      at least 1          1       1       1
range_high_ok     at least 1          1       1       1
thd_low_pct       (printed)           0.118   0.232   0.046
thd_high_pct      (printed)           0.645   1.109   0.345
================  ==================  ======  ======  =======

The wiring of the extracted cell adds to the lead capacitors, so lead_ns and
phase_deg_7k read higher than on the schematic. With the 5.5 um capacitors
of commit cef5535, extracted and run in the same way, phase_deg_7k read
0.043, 0.042 and 0.048 degrees, 0.002 inside its row at ff_cold, and lead_ns
2.62, 0.52 and 6.18 ns. The DC gain at ss_hot lies 14 over its row of 2000. With the
24 / 40 um tails THD at the design Gm rose from 0.078 %, 0.202 % and
0.010 % on commit dc36222 to the figures above, and thd_tuned_pct now misses
its row at tt (0.330 %) as well as at ss_hot (0.560 %). The two tuned THD
rows were stretch rows until the filter issue; they bind now and stand on
signoff/pending, as the locked pending list admits them.

The limits are the cell's share of the filter's budgets. The 2.6 uA, 2000
and 1.0 Vpp come from the filter's current budget and its DC-gain study, the
1000 at VCM +- 0.25 V from the half-budget figure of that study, and the 0.3
% and 1 % from the filter's THD budget. The noise limits assume that about
eight cells' worth of input noise reaches the output, which keeps the filter
under 120 uVrms.

Operating points
----------------

The first cell, with one degeneration device and V_TUNE alone, read THD of
0.75 % and 0.66 % at the ff_cold and ss_hot tuned points, 2.36 % at the 6 kHz
end at ff_cold, 1.32 % at 1.5 Vpp at tt, 467 nV/rtHz at the ff_cold tuned
point, and a DC gain of 1711 at VCM - 0.25 V at tt. The segmented
degeneration keeps the overdrive near 1 V at every tuned point, and the
figures above are the result. Gm's sensitivity to its input common mode fell
from about 4 % to 0.8 to 1.0 % for 10 mV.

THD at the ss_hot tuned point misses both of its targets. There the filter
needs 1.41 uS from a pair with 1.28 uA a side, so I_tail/Gm is 0.91 V and each
device's current swings by 55 % of its bias at 1.0 Vpp. The input pair alone,
in a scratch copy of the bench with an ideal resistor for the degeneration and
ideal current sources for the tails and the PMOS loads, reads 0.39 % at 1.0
Vpp and 1.20 % at 1.5 Vpp at ss_hot, and 0.19 % and 0.52 % with 1.6 uA a side.
A wider pair (40 um, nf = 8) did not lower it (0.55 % with the 20 um tails of
the time) and pushed phase_deg_7k to -0.065 degrees. A longer tail chain and
1.28 uA in place of 1.25 uA took it from 0.63 % to 0.44 %. The cell current is
held by the 2.6 uA row, so the remedy is at the filter level: a lower nominal
Gm, with larger capacitors, or more current per cell. It stays on
signoff/pending for the filter's sizing step. At ss_hot the 10 kHz end sits in
band 3 with 1.14 % THD.

Corner crossings
----------------

The bench was run once outside CI at the crossings, on a scratch copy of the
committed schematic and bench with the kit's corner files, on the hand start
with the earlier 6 / 60 um tails and no lead capacitors. It has not been run
again with the present tails. The supply is 3.3 V unless given.

====================  ======  ==========  ==========  ======  =====  ======  ======
crossing              band    thd 1.0     thd 1.5     vn nV   a_dc   a_dc    a_dc
                      tuned   Vpp %       Vpp %       /rtHz   tuned  low     high
====================  ======  ==========  ==========  ======  =====  ======  ======
ss -40 C, RC high     1       0.161       1.183       236.9   2780   2228    3088
ff 85 C, RC low       1       0.044       0.378       311.1   1976   1304    2402
ff 85 C, RC low, 3 V  1       0.044       0.378       309.4   1945   1293    2332
ss 85 C, RC low       1       0.076       0.367       308.3   2059   1398    2470
ff -40 C, RC high     0       0.181       0.961       239.0   2701   2131    3023
====================  ======  ==========  ==========  ======  =====  ======  ======

At ff 85 C the DC gain at the tuned point is 1976 at 3.3 V and 1945 at 3.0 V,
under the 2000 that the rows ask at the specification's corners. The first
cell read 1974 and 1949 there. The NMOS side limits it, as a_dc_low shows, so
the cascode bias referred to VCM keeps the range above VCM (a_dc_high of 2332
at 3.0 V) but does not mend the gain. The case is listed on signoff/pending.
At ss -40 C the tuned Gm of 1.41 uS sits in band 1, and THD at 1.5 Vpp reads
1.18 %, the input pair's limit of Operating points; it is listed too. The supply current, the phase and the lead stay inside their rows at
every crossing (2.54 to 2.55 uA, 0.016 to 0.041 degrees, -10.0 to 4.7 ns).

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
of the tail chain (MTPA and MTPB). The chain is
reduced from the bottom up, and a piece a over the part b below it has an
output conductance of gds_a gds_b / (gm_a + gmb_a + gds_a + gds_b). A chain
enters the noise sum as one device with the chain's gm. The input-referred
channel thermal noise adds each group's 4kT gamma gm (gamma = 2/3, and 4kT gds
for every degeneration device that is on) through its current division to the
output. ngspice's figure is the root sum of squares of all devices' channel
thermal contributions at 1 kHz in the same run, divided by its Gm. The check
fails when Gm differs by more than 10 % or the total noise by more than 20 %
in rms, which catches a factor of 2 in either.

With the 24 / 40 um tails the command stops at the common-mode figure
(Common-mode sensitivity). At tt the lower tail piece sits at VDS = 0.057 V,
below the first VDS of 0.1 V in the gm/ID tables, and the command prints
"tail in the common-mode figure: nfet_g5v0d10v5_tt.npz: vds = 0.0567803 is
outside the table, 0.1 to 3.3" (`python3 -m docladder.cli handcalc --corner
tt` on commit cef5535). The figures of this section are of the hand start
with the earlier 6 / 60 um tails, which tests/cases/sizes_tail_60.toml keeps.

The table gives that hand start at V_TUNE = 2.4 V in band 1 (two units on) from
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
  the cell does (40 um as two pieces of 20 um for the 60 um tail). The node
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
