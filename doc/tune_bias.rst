tune_bias
=========

tune_bias biases and tunes the transconductors of lpf5_8k. One cell serves
the twelve gm_unit cells and the five CMFB cells. It mirrors IBIAS into the
tail gate line VBN and the CMFB tail line VBPC, makes the cascode gate line
VCP from a replica of the cascode whose source sits a fixed head above VCM,
turns ICTRL into V_TUNE with a replica of one degeneration device, and
switches the two band segments of every gm_unit between V_TUNE and VSS by
BAND0 and BAND1. Every output is a gate line and carries no DC load. All
devices are nfet_g5v0d10v5 and pfet_g5v0d10v5, and the cell holds no
passive and no ideal element.

The netlist cells/tune_bias.spice is rendered by `docladder netlist
tune_bias` from design/lpf5_8k/tune_bias_adopted.toml, which is written by
hand. That file also names the ends of the control range, ICTRL_MIN and
ICTRL_MAX, as [ictrl] min and max in A. Every bench reads them through the
cell's data model (docladder/cells/tune_bias.py). Channels longer than 20 um
are chains of equal devices, as in gm_unit.

Ports
-----

=========  =========  ========================================================
port       direction  use
=========  =========  ========================================================
IBIAS      input      reference current of 1.25 uA into the cell
ICTRL      input      control current into the cell, ICTRL_MIN to ICTRL_MAX
BAND0      input      static 3.3 V logic, turns on the band0 segment
BAND1      input      static 3.3 V logic, turns on the band1 segment
VCM        input      common-mode reference, gate load only
VTUNE      output     gate line of the base segments
VSEG0      output     V_TUNE when BAND0 is high, VSS when it is low
VSEG1      output     V_TUNE when BAND1 is high, VSS when it is low
VBN        output     gate line of the gm_unit tails and the CMFB's NMOS sinks
VCP        output     gate line of the gm_unit cascodes, referred to VCM
VBPC       output     gate line of the CMFB's PMOS pair tails, 0.10 uA
VDD VSS    supply     3.3 V and the substrate ground
=========  =========  ========================================================

Devices
-------

============================  =========  ===================  ===  ===========================
group                         instances  W / L (um)           nf   current at tt
============================  =========  ===================  ===  ===========================
IBIAS diode (master)          MNBA-B     23.6 / 40 (2 x 20)   1    1.25 uA
replica tail                  MRTA-B     40 / 40 (2 x 20)     1    2.11 uA
cascode sink                  MCSA-B     5.5 / 40 (2 x 20)    1    0.31 uA at 6 um
CMFB sink                     MQSA-B     1.88 / 40 (2 x 20)   1    0.09 uA
CMFB reference (VBPC diode)   MQP        0.42 / 20            1    0.09 uA
replica input                 MRI        20 / 14              4    0.66 to 1.66 uA
replica degeneration          MRD        0.42 / 20            1    ICTRL
replica cascode               MRC        4 / 4                1    0.31 uA
head diode                    MHD        0.42 / 12            1    0.15 uA
head source                   MHS        3.1 / 20             1    0.46 uA
band logic and switches       MI, MS     0.42 / 0.5           1    none
pass devices                  MNV, MTV   0.42 / 0.5           1    none
============================  =========  ===================  ===  ===========================

The currents at tt are from operating points of the bench at ICTRL_MIN,
0.62 uA and ICTRL_MAX (the deck of `make handcalc-tune-bias`,
build/handcalc_tune_bias, with a print of the device currents added, on
commit cef5535), where the cascode sink was 6 / 40 um. It has been 5.5 / 40 um
since commit 44815bc, and the currents have not been printed again. The
replica input's range is over ICTRL_MIN to ICTRL_MAX.

Bias lines
~~~~~~~~~~

IBIAS flows into a diode chain that is drawn as the gm_unit tail is (two
20 um pieces), so that the NMOS sinks on VBN are chains of the same length
at the tail's current density. The master is 23.6 um wide against the tail's
24 um, so that each tail carries gm_unit's own bias of 1.28 uA from the
specification's 1.25 uA. The bench reads 1.262 to 1.265 uA, because the
tails sit at a lower VDS than the master. The cmfb's fixed sink (MS,
1.9 / 40 um) and its level-shift sinks (0.42 / 80 um) are chains of 20 um
pieces on the same line.
The CMFB reference is a diode-connected pfet of 0.42 / 20 um from VDD, fed
by a 1.88 um sink on VBN. The sink is narrower than the master by the ratio
0.10 / 1.25 and carries 0.089 uA.

The ports IBIAS and VBN are separate nets, although they carry the same DC
voltage. VBN is therefore taken from the master's gate through an nfet held
on (MNV, gate at VDD). It carries no DC current. VTUNE is taken from the
diode node ICTRL in the same way, through a pfet held on (MTV, gate at VSS),
which is the device that drives VSEG0 and VSEG1 when their band is on. The
three degeneration gate lines are each one equal switch away from the
replica.

Cascode bias
~~~~~~~~~~~~

The cascode sources of gm_unit (XP, XN) must sit about 0.65 V above VCM,
referred to VCM rather than to VDD (the design review of the architecture,
case G4). A quarter-width replica of the cascode (MRC, 4 / 4 um, one finger
against gm_unit's two of 8 um) is diode-connected from the node HEAD to VCP
and carries 0.31 uA from the cascode sink, about 2 % under gm_unit's
current per micron. VCP is then one cascode VSG below HEAD, and the gm_unit cascode
puts XP and XN back at HEAD.

HEAD is set from VCM without a resistor or an ideal source. The replica
input device MRI is a copy of the pair's input device with its gate at VCM,
so its source VSRC is a replica of the pair's source common mode (about
0.54 V at tt). A diode-connected pfet MHD from HEAD down to VSRC, fed by
MHS from VDD, lifts HEAD by its VSG, about 1.7 V. The head is then the
pfet's VSG minus the nfet's VGS. The two move the same way with process and
temperature, so the difference holds within 0.53 to 0.72 V at the
specification's corners. The head diode carries the head source's current
less the cascode sink's, 0.15 uA at tt. With the sinks of 60 um on commit
c4f7565 it carried 0.19 uA and the head read 0.609 V at ff_cold, against
0.526 V now. The head diode's body is at VDD. Tying it to its
own source removed most of the dependence on VDD, but spread the head over
0.37 to 0.69 V at tt, ss_hot, ff_cold and ss -40 C, against 0.53 to 0.69 V
with the body at VDD. These are scratch runs of the bench with the head
diode's line edited, a 20 um diode with its body at its source against the
10 um one of the time with its body at VDD. The head
therefore falls by about 0.2 V for each volt that VDD falls (Corner
crossings).

ICTRL to V_TUNE
~~~~~~~~~~~~~~~

ICTRL flows into a diode-connected replica of one degeneration device (MRD,
0.42 / 20 um) whose source is VSRC, the replica of the pair's source. Its
drain and gate are V_TUNE. The replica's overdrive is set by ICTRL and the
device's own mobility, so the threshold, including its body effect at the
pair's source voltage, drops out of the corner spread. The mobility's
change with temperature does not drop out. The gm_unit degeneration then
runs at the same overdrive in triode. A triode replica
with its VDS held small would track the degeneration's conductance exactly,
but it needs a level shift and an amplifier in a loop that drives the 96
degeneration gates of the filter, so the diode replica was chosen. Its conductance
follows the square root of ICTRL, so the control range must span about
four to one for the bands to overlap, which the budget allows.

V_TUNE rises with ICTRL, and the replica source rises slightly with it as
well, because ICTRL enters VSRC and the replica input carries the rest of
the replica tail's 2.11 uA. Both moves add, so V_TUNE is monotonic.
The same shift lifts the head by 40 mV at tt from ICTRL_MIN to ICTRL_MAX.

The replica input takes its gate from VCM, so V_TUNE follows VCM together
with the pair's sources.

Band switches
~~~~~~~~~~~~~

Each band has an inverter from VDD (MI0P, MI0N) and a switch inverter (MS0P,
MS0N) whose upper rail is the V_TUNE node. BAND0 at 3.3 V drives VSEG0 to
V_TUNE through the pfet, and BAND0 at 0 V drives it to VSS through the
nfet. BAND1 and VSEG1 are the same. The switches carry no signal and no DC
current.

Control range and budget
~~~~~~~~~~~~~~~~~~~~~~~~

ICTRL_MIN is 0.30 uA and ICTRL_MAX is 1.30 uA. The range was set so that
6 kHz at ff_cold is reached in band 0 and 10 kHz at ss_hot in band 3 with
margin, and so that the top of each band lies at least 5 % above the bottom
of the next (band_overlap). IBIAS plus ICTRL is then at most 2.55 uA, under
the 3 uA allocation, and the cell's own current from VDD is 2.2 uA, under
its 4 uA. Most of that is the replica input, which carries the replica
tail's current less ICTRL and the head current.

V_TUNE runs from 2.08 V to 2.80 V at tt over the range, within gm_unit's
planned 2.0 to 2.95 V. At ff_cold it starts at 1.96 V, and at ss_hot it
reaches 3.08 V at ICTRL_MAX. The ICTRL pin sits at V_TUNE, so a source that
drives it from VDD must work with 0.22 V across it at that point.

Cell bench
----------

benches/tune_bias.sp is rendered by `docladder bench tune_bias`. It holds
tune_bias with IBIAS and ICTRL from ideal sources through 0 V ammeters, and
its own VDD through a third. One gm_unit takes VBN, VCP, VTUNE, VSEG0 and
VSEG1 from it, with its outputs held at VCM through 0 V ammeters, and Gm is
read as in the gm_unit bench. Its CMFB pin is a diode-connected replica of
its PMOS source at gm_unit's 1.28 uA, as in the gm_unit bench. BAND0 and
BAND1 are controlled sources from VDD whose gain (0 or 1) selects the
band. The kit MIM unit and c_ratio are those of the gm_unit bench. The
bench uses DC operating points and single-point AC runs only, and a corner
takes a few seconds.

================  ===========================================================
figure            definition
================  ===========================================================
idd_ua            current into tune_bias's VDD at ICTRL_MIN, band 0, positive
tail_ua           tail current of the gm_unit, half of its VDD current less
                  the two output currents
head_v            mean of the gm_unit's XP and XN minus VCM, at ICTRL_MIN
vseg0_off_mv      VSEG0 and VSEG1 in band 0
vseg0_on_mv       VSEG0 and VSEG1 minus V_TUNE in band 3
c_ratio           MIM unit capacitance at the corner over the typical one
ictrl_K_ua        the Kth ICTRL point, five from ICTRL_MIN to ICTRL_MAX evenly
                  in log(ICTRL)
vtune_bB_K_v      V_TUNE in band B at the Kth point
gm_bB_K_us        Gm of the gm_unit at 1 kHz in band B at the Kth point
monotonic         1 when V_TUNE and Gm rise at every step in every band
band_overlap      Gm at ICTRL_MAX in one band over Gm at ICTRL_MIN in the
                  next, printed for each of the three pairs
fc_low_hz         8000 Hz x Gm(ICTRL_MIN, band 0) / (1.25 uS x c_ratio)
fc_high_hz        8000 Hz x Gm(ICTRL_MAX, band 3) / (1.25 uS x c_ratio)
supply_in_ua      IBIAS plus ICTRL at ICTRL_MAX
================  ===========================================================

fc_low_hz and fc_high_hz are the cutoffs that the range ends give with this
corner's capacitance, because the filter's cutoff scales with Gm over C and
1.25 uS sets 8 kHz at the typical capacitance.

The rows are in signoff/lpf5_8k.toml. They bind. signoff judges a bench
that holds a cell without a layout on the schematic only and fails the row
itself, so while tune_bias has no layout the rows stand on signoff/pending
as lpf5_8k:spec:tune_bias_*. They were stretch rows until the filter issue.
The layout is the pending row docladder:cell:tune_bias.

Results
-------

The figures at the specification's corners are from `signoff sim
signoff/lpf5_8k.toml tune_bias --corner CORNER` after `make layout` on
commit cef5535, which holds the gm_unit of the bench as its extracted
netlist and tune_bias as its schematic. The whole `signoff run
signoff/lpf5_8k.toml -v -j 3` of the same commit printed every tune_bias row
as met on the schematic, with the same figures.

================  ======================  =======  =======  =======
figure            row                     tt       ss_hot   ff_cold
================  ======================  =======  =======  =======
fc_low_hz         at most 5700            2625     1955     3722
fc_high_hz        at least 10500          16893    12420    24391
monotonic         at least 1              1        1        1
band_overlap      at least 1.05           1.126    1.103    1.151
idd_ua            at most 4               2.215    2.213    2.217
supply_in_ua      at most 3               2.55     2.55     2.55
tail_ua           1.24 to 1.32            1.264    1.265    1.262
head_v            0.5 to 0.8              0.616    0.720    0.526
c_ratio           (printed)               1        1.1255   0.8816
================  ======================  =======  =======  =======

band_overlap is the least of the three pairs, which is always band 0 over
band 1. The segment levels read at most 3e-5 mV off in band 0 and within
0.001 mV of V_TUNE in band 3.

V_TUNE is the same in every band within 0.1 mV. The table gives it with Gm
at the two ends of each band, from the same run.

=========  ==========  ======  ======  =======
figure     ICTRL (uA)  tt      ss_hot  ff_cold
=========  ==========  ======  ======  =======
V_TUNE     0.3000      2.079   2.198   1.964
V_TUNE     0.4328      2.206   2.355   2.062
V_TUNE     0.6245      2.361   2.547   2.182
V_TUNE     0.9010      2.553   2.784   2.329
V_TUNE     1.3000      2.795   3.085   2.514
Gm band 0  0.3000      0.410   0.344   0.513
Gm band 0  1.3000      0.874   0.718   1.118
Gm band 1  0.3000      0.776   0.650   0.971
Gm band 1  1.3000      1.576   1.297   2.012
Gm band 2  0.3000      1.109   0.930   1.389
Gm band 2  1.3000      2.154   1.778   2.746
Gm band 3  0.3000      1.414   1.186   1.770
Gm band 3  1.3000      2.639   2.184   3.360
=========  ==========  ======  ======  =======

V_TUNE is in V and Gm in uS. The lowest band that brackets the tuned Gm of
each corner (1.25, 1.407 and 1.102 uS) is band 1 at tt, band 2 at ss_hot
and band 0 at ff_cold. The 6 kHz end at ff_cold (0.827 uS) lies in band 0,
and the 10 kHz end at ss_hot (1.759 uS) in band 2, with band 3 beyond it.

Corner crossings
----------------

The bench was run once outside CI at the crossings, as a plain ngspice deck:
the corner headers of the gm_unit crossing study with `.param vdd`, then
cells/gm_unit.spice, cells/tune_bias.spice and benches/tune_bias.sp of
commit c4f7565, with ngbehavior=hsa and one thread. That commit had the
sinks of 60 um and the gm_unit tails of 6 / 60 um, and the crossings have not
been run again with the present sinks.

====================  ========  =========  =======  =======  =======  =======  =========
crossing              fc_low    fc_high    band     idd_ua   tail_ua  head_v   monotonic
                      (Hz)      (Hz)       overlap
====================  ========  =========  =======  =======  =======  =======  =========
ss -40 C, RC high     2782      17620      1.124    2.202    1.273    0.553    1
same, VDD 3.0 V       2781      17618      1.124    2.202    1.273    0.491    1
ff 85 C, RC low       2918      17395      1.121    2.228    1.271    0.739    1
same, VDD 3.0 V       2917      17392      1.121    2.227    1.271    0.673    1
====================  ========  =========  =======  =======  =======  =======  =========

Every row holds at the crossings except the head at ss -40 C with VDD at
3.0 V, which reads 0.491 V against the row's 0.5 V. It is listed on
signoff/pending as docladder:study:crossings:tune_bias_head. IBIAS plus
ICTRL reads 2.55 uA at every crossing.

Hand calculation
----------------

`make handcalc-tune-bias` (`docladder handcalc-tune`) computes V_TUNE at the
middle ICTRL point of the bench at tt from the gm/ID table of nfet_g5v0d10v5
at tt, and compares it with vtune_b0_2_v of the same bench run by ngspice at
tt with the committed netlists. The currents come from IBIAS by width
ratio. The replica tail carries IBIAS x 40 / 23.6, and the head branch the
CMFB sink's share times 3.1 / 0.42 less the cascode sink's. The replica
input then carries

    I_in = I_tail - I_head - ICTRL

and the replica source VSRC is solved from the table so that the input
device, at VGS = VCM - VSRC, VDS = VDD - VSRC and VSB = VSRC, carries I_in.
The replica degeneration device is solved at VDS = VGS and VSB = VSRC so
that it carries ICTRL, and V_TUNE is VSRC plus that VGS. A device is read at
its finger width and scaled by its fingers, and the table's VSB axis bounds
the search for VSRC. The hand and ngspice figures must agree within 40 mV.
Doubling ICTRL moves V_TUNE by about 0.25 V, so a factor of 2 or a wrong
sign fails.

The figures are from `make handcalc-tune-bias` on commit cef5535, with the
tables of `make gmid-reduced` (`python3 -m docladder.cli gmid sweep --device
nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt --widths 0.42,1,2,5,10 --lengths
4,14,20,40`).

==================  ==========  ==========
figure              by hand     ngspice
==================  ==========  ==========
ICTRL               0.6245 uA   0.6245 uA
replica input       1.077 uA    1.338 uA
replica source      0.5489 V    0.5376 V
replica VGS         1.8270 V    1.8236 V
V_TUNE              2.3759 V    2.3612 V
==================  ==========  ==========

The hand figure is 15 mV high. Most of it is the replica source, 11 mV
high, because the width ratio gives the head branch 0.42 uA where the
narrow reference pfet leaves it at 0.15 uA. The ngspice column other than
V_TUNE is from an operating point of the same deck with a print of the
device currents added.
