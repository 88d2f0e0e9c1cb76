# docladder

docladder turns a filter specification into a sized, laid-out and verified
gm-C leapfrog ladder on SKY130. The transistors are nfet_g5v0d10v5 and
pfet_g5v0d10v5 at 3.3 V, and the integrating capacitors are cap_mim_m3_1. The
first block, lpf5_8k, is a fifth-order 0.1 dB Chebyshev lowpass with an 8 kHz
ripple bandwidth for sensor read-out chips.

Today the tool synthesises the ladder prototype and runs its sensitivity
study, renders and lays out the unit transconductor gm_unit, runs its cell
bench at three corners under the sign-off, and checks its Gm and thermal
noise against a hand calculation. The filter itself, the CMFB, the bias and
the capacitor arrays are not built yet; signoff/pending lists every part that
is still open.

## Set-up on a fresh machine

The machine must carry ngspice, Magic, netgen, KLayout and the SKY130 PDK in
`$PDK_ROOT`, and the `signoff` command. Everything else is installed by the
project:

    python3 -m pip install -e ".[test]"

The main job builds the gm_unit netlist, bench and layout from source and runs
the sign-off:

    make signoff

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
| `docladder netlist` | renders cells/gm_unit.spice from design/gm_unit/sizes.toml |
| `docladder bench` | renders the cell bench benches/gm_unit.sp |
| `docladder layout` | writes the Magic Tcl for gm_unit and builds build/gm_unit/gm_unit.gds |
| `docladder handcalc --corner tt` | Gm and thermal noise from the operating point against ngspice |

A bad input gives one line starting `docladder:` and exit status 2.

## Documents

doc/proto.rst describes the prototype, the ladder model and the study,
doc/gm_unit.rst the cell and its figures, doc/layout.rst its layout,
and doc/design_review.rst the review table of the plan.
