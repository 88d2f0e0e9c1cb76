# docladder

docladder designs gm-C leapfrog ladder filters on SKY130. From a filter
specification it synthesises the prototype, sizes the unit cell, draws its
layout and hands both to the sign-off. The transistors are nfet_g5v0d10v5 and
pfet_g5v0d10v5 at 3.3 V, and the integrating capacitors are cap_mim_m3_1. The
first block, lpf5_8k, is a fifth-order 0.1 dB Chebyshev lowpass with an 8 kHz
ripple bandwidth for sensor read-out chips.

Today the tool synthesises the ladder prototype and runs its sensitivity
study, characterises both devices into gm/ID tables, sizes the unit
transconductor gm_unit with a seeded optimiser scored by its own equations
and by ngspice, renders and lays out gm_unit, runs its cell bench at three
corners under the sign-off, at the design Gm and at each corner's tuned
point, and checks its Gm, thermal noise and common-mode sensitivity against
a hand calculation. The bias and tuning cell tune_bias and the
common-mode feedback cmfb are built as schematics with their own benches,
which the sign-off runs at three corners, and the integrating capacitors
cap_c1 to cap_c5 as schematics sized from the node parasitics. The whole
filter lpf5_8k is built as a schematic from these cells, and the sign-off
runs its common-mode loops, 1 kHz tones and settling at three corners. The
layouts of tune_bias, cmfb, the capacitors and the filter are not built
yet; signoff/pending lists every part that is still open.

## Filter

cells/lpf5_8k.spice holds twelve gm_unit cells wired as the fifth-order
leapfrog ladder (two input cells, a termination at each end and eight
couplings), one cmfb for each integrator node on the CMFB line of that
node's writers, one tune_bias for every bias and tuning line, and cap_c1 to
cap_c5 between the two sides of the nodes. Node 1, which four cells write,
also carries two 20 x 20 um MIM units from each side to VSS for its
common-mode loop. The block holds no ideal element.

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V and the substrate ground |
| INP, INN | input | differential input, common mode at VCM |
| OUTP, OUTN | output | differential output, 1 pF load on each in the benches |
| VCM | input | common-mode reference, 1.65 V, gate load only |
| IBIAS | input | reference current, 1.25 uA |
| ICTRL | input | control current that tunes Gm within a band |
| BAND0, BAND1 | input | band select, static 3.3 V logic |

## Set-up on a fresh machine

The machine must carry ngspice, Magic, netgen, KLayout and the SKY130 PDK in
`$PDK_ROOT`, and the `signoff` command. Everything else is installed by the
project:

    python3 -m pip install -e ".[test]"

The main job builds the gm/ID tables that the sign-off's prediction check
reads, renders the gm_unit netlist and bench into build/rendered/ for the
sign-off's comparison with the committed ones, draws the layout, and runs the
sign-off:

    make gmid-reduced signoff

The tests:

    python3 -m pytest -q

CI runs both through `.ci/run`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It judges
DRC, LVS, extraction, the specification table over corners and the project's
own rows, the lock of the specification and the committed views. The last line
of its output decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on signoff/pending. The specification's limits
are in signoff/lpf5_8k.limits.toml, an exact copy of the locked file.

## Commands

| command | does |
|---|---|
| `docladder proto --family cheby --order 5 --ripple 0.1 --fc 8k` | element values, integrator frequencies and f_3dB; `--study` adds the sensitivity study |
| `docladder gmid sweep --device nfet_g5v0d10v5 --corners tt,ss,ff,sf,fs` | gm/ID, gm/gds, capacitance and noise tables in build/gmid/DEVICE_CORNER.npz |
| `docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7` | sizes gm_unit for the least filter noise at ff_cold; writes build/lpf5_8k/ |
| `docladder check-predictions` | the sizing equations against ngspice on the committed gm_unit at tt |
| `make check-guard-rings` | checks/guard_rings.py on the gm_unit layout, with KLayout's Python module |
| `docladder netlist gm_unit` | renders cells/gm_unit.spice from design/lpf5_8k/gm_unit_adopted.toml, the sizes the filter adopts; tune_bias and cmfb likewise |
| `docladder netlist lpf5_8k` | renders the filter cells/lpf5_8k.spice from the ladder's cell list and design/lpf5_8k/lpf5_8k_adopted.toml |
| `docladder bench gm_unit` | renders the cell bench benches/gm_unit.sp; tune_bias and cmfb likewise |
| `docladder bench lpf5_8k --variant loops` | renders benches/lpf5_8k_loops.sp, the five nodes' common-mode loops; `tones` and `settle` render the tones and settling benches of the whole filter |
| `docladder layout gm_unit` | writes the Magic Tcl for gm_unit and builds build/gm_unit/gm_unit.gds |
| `docladder handcalc --corner tt` | Gm, thermal noise and Gm's common-mode sensitivity from the operating point and the gm/ID tables, against ngspice |
| `docladder capacitors estimate`, `netlist`, `check` | node parasitics and unit counts of cap_c1 to cap_c5, their netlists, and the kit's capacitance against them (`make capacitors`, `make check-capacitors`) |
| `docladder handcalc-tune` | tune_bias's V_TUNE at one ICTRL from the gm/ID table at tt, against its bench (`make handcalc-tune-bias`) |
| `docladder handcalc-droop` | the current lost by gm_unit's tail chain between two drain voltages, from the gm/ID table at tt, against ngspice (`make handcalc-droop`) |

`make netlist` and `make bench` render the committed cell netlists and
benches, the filter's among them, and `make rendered` writes the same files
into build/rendered/ for the sign-off's comparison.

A bad input gives one line starting `docladder:` and exit status 2, and is
refused before any file is written or any simulation runs. Every number read
from a sizes or specification file must be finite and inside its range: a
finger of 0.42 to 100 um, a length of 0.5 to 600 um (drawn as a chain of
pieces of at most 20 um), a lead capacitor's side of 2 to 30 um (the kit's
MIM generator), V_TUNE within the
supply, and `--vtune` of `docladder handcalc` within the sizes file's V_TUNE
range (tests/test_inputs.py).

## Cells

Each cell has one sizes file, design/lpf5_8k/CELL_adopted.toml, one device
table in docladder/cells/, one netlist template in docladder/templates/ and
one layout generator in docladder/layout/. `docladder netlist`, `bench` and
`layout` take the cell's name. Today the cells are gm_unit, tune_bias, cmfb
and the filter lpf5_8k, whose sizes file gives the ladder's order and the
grounded units of each node. Only gm_unit has a layout yet. The rows of the
tune_bias, cmfb and filter benches bind; signoff judges them on the
schematic and fails them, so they stand on signoff/pending until the layouts
land. The gm_unit hand
start design, design/gm_unit/hand_start.toml, starts `docladder size`, and
`make adopt` copies the chosen design to design/lpf5_8k/gm_unit_adopted.toml.
The integrating capacitors cap_c1 to cap_c5 have no sizes file, and `make
capacitors` writes them from the node parasitics.

## Documents

doc/proto.rst describes the prototype, the ladder model and the study,
doc/gmid.rst the characterisation tables, doc/size.rst the optimiser and
the sizing equations,
doc/gm_unit.rst the cell and its figures, doc/layout.rst its layout,
doc/tune_bias.rst the bias and tuning cell, doc/cmfb.rst the common-mode
loop, doc/cap_arrays.rst the integrating capacitors, doc/lpf5_8k.rst the
filter's schematic, its benches and their figures, and
doc/design_review.rst the review table of the plan.
