Sizing
======

`docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7 --start
design/gm_unit/hand_start.toml` sizes gm_unit for the least integrated
output noise of the filter at ff_cold, the corner where tuning lowers Gm
with the low MIM capacitance. It reads the user's specification, the gm/ID
tables of build/gmid and the ladder model, and writes
build/lpf5_8k/sizing.json, trials.csv, report.md, the chosen sizes
(gm_unit_sizes.toml) and their rendered netlist. `make adopt` copies the
record into design/lpf5_8k/ and the sizes to gm_unit_adopted.toml.

Specification
-------------

spec/lpf5_8k.toml holds the filter (family, order, ripple, fc), the supply,
the design targets, the corners and the search ranges. Every number carries
its unit in its key (noise_uvrms, area_um2), and fc takes Hz with an
optional k or meg. A missing or unknown key, a number given as text with a
unit, a garbled or non-finite value, a missing corner, an unknown process, a
temperature outside the models' -55 to 150 C, a supply above the 5.5 V
rating of the devices, a search range beyond 100 um or 1000 uS, a length
range that starts below the kit's 0.5 um, or a range whose low end is not
below its high end stops the command with one line (tests/test_spec.py).
The study checks its tables, its start designs, the kit corners of the
limits file and its output folder before it writes anything. The tables
must reach every length of the search ranges, so a reduced sweep is refused
with a line that names the first range it misses.

The cell targets come from the budgets and from the gm_unit rows of the
sign-off: at most 2.6 uA per cell, THD at most 0.5 % at 1.0 Vpp, a Gm of 1
to 2 uS at tt at the nominal V_TUNE, a DC gain of at least 2000 and an excess
phase of at most 0.034 degrees. The DC gain is stricter than the 962 of the
sensitivity study's half budget and the phase is its half-budget figure
(`docladder proto --study`). The filter area must stay under 280000 um2.

Trials
------

The search varies Gm (0.8 to 2.0 uS in 0.05 uS steps), the width and length
of the input pair, the tails, the PMOS sources and the cascodes, and the
length of the degeneration devices, on 0.5 um grids.

=========  ==============  ==============
group      width (um)      length (um)
=========  ==============  ==============
input      8 to 40         4 to 20
degen      held            4 to 60
tail       1 to 10         4 to 80
source     1 to 10         4 to 20
cascode    4 to 20         1 to 8
=========  ==============  ==============

A length above 20 um is drawn as a chain of equal devices, so a degeneration
device may be up to three pieces long and a tail up to four. The layout
generator draws chains for these two groups only, which is why the other
lengths stop at 20 um (gm_unit layout). Everything else is held from the
first start design, or from design/gm_unit/hand_start.toml when none is
given: the finger counts (4, 1, 1, 1 and 2, those of the layout generator),
the degeneration width (0.42 um), the segment counts and the nominal band,
the V_TUNE range, IBIAS and cascode_head. Every further start design must
hold the same values, so the first trial is the start design exactly.

Each trial writes its sizes file in the format of the hand start, with a
first line saying that docladder size wrote it and from which start design:
[vtune] with bottom, nominal and top, [segments] with base, band0, band1 and
nominal_band, a [device.GROUP] table of kind, w, l and nf for each group,
and [bias] with ibias, gm_target and cascode_head. The file is read back
through the cell's own reader before anything runs.

Every trial is scored twice. The tool's own equations predict the cell's
figures at tt, ss_hot and ff_cold, and the cell bench
(`render.bench('gm_unit', ...)`) runs in ngspice on the trial's schematic at
the same corners, in the trial's own folder with one thread. The deck loads
the corner's process section of the kit's library and then the resistor and
capacitor parameters of the corner as the limits file names them (high at
ss_hot, low at ff_cold), so the bench's MIM reference sees the corner's
capacitance. A figure the constraints need that the bench does not print
fails the trial with one line.

The constraints use ngspice's figures, apart from the filter area.

=====================  ==========================================================
constraint             met when
=====================  ==========================================================
filter_area            the plan estimate is at most 280000 um2
CORNER.idd             idd_ua is at most 2.6 uA
CORNER.thd             thd_pct is at most 0.5 %
CORNER.a_dc            a_dc is at least 2000
CORNER.a_dc_tuned      a_dc_tuned is at least 2000
CORNER.phase           phase_deg_7k is within 0.034 degrees of zero
CORNER.tune_ok         tune_ok is 1
CORNER.tuned_ok        tuned_ok is 1
CORNER.range_low_ok    range_low_ok is 1
CORNER.range_high_ok   range_high_ok is 1
tt.gm_low, tt.gm_high  gm_us lies in 1 to 2 uS at tt
=====================  ==========================================================

CORNER stands for tt, ss_hot and ff_cold, and the figures are the bench's
(gm_unit, Cell bench). The bench's other figures are not read.

The filter area is a plan estimate: twelve cells at the layout generator's
own cell size, the MIM capacitance at 2 fF/um2 times 1.5 for spacing and
dummies, and 40000 um2 for CMFB, bias and routing. The generator's outline
leaves out the thick-oxide marker that Magic adds, so the hand start's cell
reads 5399 um2 against 5453 um2 in the GDS, 1.0 % low. This is a listed miss
(tests/test_size.py, strict xfail), worth about 650 um2 of the filter. The
objective is ngspice's input noise spectrum of the cell at ff_cold, summed
over the twelve cells through the ladder's noise gains and integrated from
100 Hz to 10 kHz.

Equations
---------

docladder/sizing.py reads the tables at each device's own bias. The pair's
source voltage is solved with its body effect and the tails sit at that
voltage. The cascodes' sources sit cascode_head above VCM, as their replica
in the bench places them, so the PMOS sources see VDD - VCM - cascode_head
(1.0 V for the hand start) and the cascodes cascode_head.

The degeneration is made of units, each two equal triode devices in series
from one source to DM and from DM to the other. DM is a virtual ground for
the differential signal, so in the half circuit each source sees the band's
units in parallel, each one device's conductance to ground. The device is
read from the triode table at its VG minus VS and its source-to-body bias.
Band b switches in base + band0 * (b & 1) + band1 * (b >> 1) units, 1, 2, 3
and 4 for the hand start. The equations tune as the bench does: the lowest
band whose Gm at the top of the V_TUNE range reaches the design Gm is taken,
and V_TUNE is bisected in it. Gm at the bottom of that band above the design
Gm, or no band that reaches it, leaves tune_ok at 0.

A channel longer than 20 um is read from the table at its whole length,
because the sweep draws it as the same chain of pieces (gm/ID tables). The
tails of the hand start are 40 um long, two 20 um devices each.

The DC gain combines the degenerated pair's and the cascode's output
resistance. The phase at 6.98 kHz adds the finite gain's lead to the phase of
Gm. The pair's gate reaches the drain directly (cdg) and through the source
node. That node carries the pair's own source charge (css) and source
junction (capbs), the tail's drain (cdd and capbd of its top piece), the
drain junctions of every degeneration device, the channels of the band's
units (css at the table's lowest VDS, since they sit at VDS = 0) and the lead
capacitor at the kit's typical value. A
capacitance from the source node to ground gives Gm a lead, and the chained
tails and the units make it large enough to matter. The junctions are read
from tables whose devices carry the diffusion of a single finger as the
layout draws it. Each device
group's noise is its tabled drain current noise at its own VDS (at VDS = 0
for the degeneration, times the band's units), brought to the output by the
group's current division and referred to the input by Gm. THD comes from a
large-signal solution of the pair with the band's units integrated along
their channels, a unit taking half a device's conductance.

Every quantity is interpolated in its logarithm, in log(W) and log(L), with
a cubic along VGS, because ID and the conductances change exponentially
below threshold.

Predictions against ngspice
---------------------------

`make check-predictions` compares the equations with ngspice on the
committed gm_unit schematic at tt. It fails, with a line for each miss, when
a figure is outside its tolerance.

=============================  =============  ===========================================
figure                         tolerance      reason
=============================  =============  ===========================================
gm_us at the nominal V_TUNE    5 %            table interpolation and the narrow
in the nominal band                           degeneration devices, each under 2 %
idd_ua                         5 %            twice IBIAS; the bench's mirrors copy it
                                              within about 1 %
a_dc                           15 %           output resistance is a small difference of
                                              conductances read 0.2 V apart in VDS
phase_deg_7k                   0.015 degrees  the inner charge of chains is left out;
                                              under half the 0.034 degree budget
noise of each device group     25 % in power  design review R6
at 100 Hz and 5 kHz
vn_in_uvrms                    15 % in rms    design review R6
=============================  =============  ===========================================

Gm is compared where the per-device noise run of the hand calculation
(`docladder handcalc`'s deck) measures it, at the nominal V_TUNE with the
segments of the nominal band switched in, and the group noise is referred
to the input by that Gm. Every device of the cell counts in its group: the
degeneration group holds every unit's two devices and the tail group both
pieces of both tails. The other figures are the bench's, at the tuned point,
against the equations at their own tuned point. The cascodes' noise is
printed but not judged, because it is a thousandth of the total.

`make gmid-reduced` followed by `make check-predictions` printed, on
commit cef5535, for the committed gm_unit (the hand start, band 1 in both the
equations and the bench, V_TUNE of 2.471 V predicted and 2.472 V simulated):

=======================  ===========  =========
figure                   predicted    ngspice
=======================  ===========  =========
gm_us                    1.1709       1.1691
idd_ua                   2.56         2.5454
a_dc                     2315         2348
phase_deg_7k             0.0360       0.0341
vn_in_uvrms              30.13        29.61
input at 100 Hz (nV)     196.1        195.0
degen at 100 Hz          115.1        115.3
tail at 100 Hz           436.5        440.2
source at 100 Hz         350.5        350.7
input at 5 kHz           66.2         62.8
degen at 5 kHz           115.1        115.3
tail at 5 kHz            233.8        230.0
source at 5 kHz          153.9        149.6
=======================  ===========  =========

The phase is 0.0019 degrees apart, and the equations put Gm's lead at
0.27 ns where the bench reads -0.28 ns. The same equations with the lead
capacitor set to zero, in a scratch run, give -13.5 ns and 0.0014 degrees.
The equations leave out the charge of the tail chain's inner nodes and treat
each degeneration channel as one lumped capacitance. The earlier record of
this check, with the 6 / 60 um tails, read a phase of 0.0171 against 0.0267
degrees and a lag of 7.2 ns against 3.2 ns, and with tables of 1, 2, 5 and
10 um widths, which read the degeneration from a 1 um device, 1.1888 uS and
0.0169 degrees.

THD is predicted but not judged. For the hand start, as trial 0 of
`docladder size spec/lpf5_8k.toml --opt optuna --trials 8 --seed 7 --start
design/gm_unit/hand_start.toml` on the tables of `docladder gmid sweep
--device nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff --widths
0.42,1,2,5,10 --lengths 1,4,8,14,20,40,60,100`, the prediction read 0.37,
0.44 and 0.43 % at tt, ss_hot and ff_cold where the bench read 0.078, 0.20
and 0.012 %, so it is too coarse for a tolerance that would catch a factor
of 2. At ss_hot that run also shows the band choice at its edge: the
equations reach the design Gm in band 1 at 2.947 V, 3 mV under the top of
the range, where the bench needs band 2 at 2.460 V.

The noise_factor fault (tests/faults/noise_factor.patch) drops the factor of
2 of the two tails, one on each side, from the noise model. On a copy of the
tree with the patch applied, `make check-predictions` missed the tail group
at both frequencies (4.37e-14 against 9.60e-14 V2/Hz at 100 Hz) and failed
with "2 predictions lie outside their tolerance", and it passed on a clean
copy. Signoff's faults check requires exactly that.

tests/test_predictions.py doubles and halves each group in turn and shows
each caught, places every other tolerance just past its limit in both
directions, and checks that every device of the cell is counted in its
group.

Results
-------

`make size` on the band-switched cell, with the tables of `make gmid`, ran
60 trials in 589 s on 8 cores. Two trials met every constraint: trial 0,
the hand start, at 44.81 uVrms of filter noise at ff_cold, and trial 56
(Gm of 1.0 uS, a 21/17.5 um pair and 54.5 um tails) at 56.93 uVrms. The
other trials missed most often on the DC gain at the design and the tuned
Gm, then on the phase at 6.98 kHz and on THD. `make adopt` copied the record
into design/lpf5_8k/ (report.md and sizing.json) and trial 0's sizes to
gm_unit_adopted.toml, which renders the same netlist as the hand start. The
report sets the equations beside ngspice for every figure at the three
corners. At ss_hot the phase at 6.98 kHz reads 0.012 against 0.032 degrees,
wider than the 0.015 degrees that check-predictions allows at tt, and THD is
predicted at 0.37 to 0.44 % against 0.012 to 0.20 %.

Optimiser
---------

`docladder size` searches the sizing parameters with `run_study` in
docladder/optimize.py. Every parameter is a float between a low and a high
bound, either on a log scale or on a grid step (0.5 um for a length, for
example), never both. A trial evaluates one set of parameters and returns an
objective, which is minimised, named constraints, each of which is met when
its value is zero or less, and figures that are recorded with the trial. A
trial is feasible when every constraint is met.

Batches and seeds
~~~~~~~~~~~~~~~~~

Trials are asked in batches of 8, and all trials of a batch are asked before
any of them is evaluated. The batch is then evaluated by `jobs` worker
processes, each trial in its own empty folder runs/trial_NNNN next to the
journal, and the results are told in trial order. The last batch is short
when the trial count is not a multiple of 8.

A new sampler is created for every batch and seeded with the first four bytes
of the SHA-256 of the text "SEED:FINISHED", read big-endian. SEED is the
study seed and FINISHED is the number of trials told before the batch (0, 8,
16 and so on). The sampler sees only the trials of whole earlier batches, so
the records depend on the seed, the space and the evaluation alone. They do
not depend on the number of worker processes or on where a study was
interrupted.

Methods
~~~~~~~

.. list-table::
   :header-rows: 1

   * - method
     - sampler
   * - tpe
     - Optuna TPESampler, multivariate, with the constant liar of Optuna 5,
       which counts the trials asked earlier in the same batch as poor
       results and so spreads the batch out.
   * - random
     - Optuna RandomSampler, the baseline for tpe.
   * - pymoo
     - pymoo GA with a population of 8, 8 offspring per generation and
       duplicates eliminated. It works on the unit cube, which is mapped to
       the parameters with their log scale and grid step. Its one constraint
       is the total violation.

TPE starts modelling after one batch (n_startup_trials of 8). Its model is
refit only between batches, so Optuna's default of 10 would leave the second
batch random as well. The constraints are stored with each Optuna trial,
which TPE reads directly, because Optuna 5 deprecated `constraints_func`.
Infeasible trials are ranked by their total violation.

A GA keeps its population in memory. For every batch a new GA is therefore
built and the told batches are replayed into it: each is asked with its own
batch seed, its parameters must repeat those in the journal, and the recorded
results are told. No trial is evaluated twice.

Records
~~~~~~~

.. list-table::
   :header-rows: 1

   * - field
     - content
   * - number
     - 0, 1, 2 and so on, in the order the trials were told
   * - batch
     - batch index, from 0
   * - batch_seed
     - seed of the batch's sampler
   * - params
     - parameter values by name
   * - objective
     - the objective, inf for a failed trial
   * - constraints
     - constraint values by name, empty for a failed trial
   * - feasible
     - every constraint is met and the trial did not fail
   * - figures
     - the figures returned with the score
   * - error
     - the DesignError message of a failed trial, otherwise empty

An evaluation that raises DesignError, or returns an objective or constraint
that is not finite, gives a failed trial. It is recorded as infeasible with
objective inf, and the study goes on. Optuna is told the trial failed, so
TPE leaves it out of its model, and the GA is told an infinite objective and
violation. Any other exception stops the study with a DesignError that names
the trial, and the trials told before it are kept.

Journal and resume
~~~~~~~~~~~~~~~~~~

Every study has one journal, an Optuna JournalStorage file (for example
build/lpf5_8k/study.journal) for all three methods. It holds the method,
seed, batch size and parameter space, followed by every told trial with its
record. Trials are written as they are told, and a trial that was asked but
never told is not written.

Running a study on an existing journal resumes it. The told trials are read
back, a batch that was cut short is asked again with its own seed, and the
trials of it that were told must come back with the same parameters. Only the
remaining trials of the batch are evaluated, in folders that are emptied
first, and the study continues until the trial count is reached. A journal
that already holds more trials than requested gives the first ones and runs
nothing. Trials left running in the journal by another Optuna client are
ignored.

A journal written with another method, seed, batch size or parameter space is
refused with one DesignError line rather than mixed in. Note that two studies
must not write the same journal or folder at the same time.

When stdout is a terminal, one line is printed per finished batch, such as
this one from a 60-trial tpe study of the test problem below:

.. code-block:: text

   batch 3 of 8: 24 of 60 trials, best 0.102051, 18 feasible

Verification
~~~~~~~~~~~~

tests/test_optimize.py checks the optimiser on a quadratic in three
parameters (x, y on a 0.25 grid, and z on a log scale) with the constraint
x + y <= 4. Its 15 tests ran in 2.8 to 3.4 s with
`python3 -m pytest -q tests/test_optimize.py` on six cores.

.. list-table::
   :header-rows: 1

   * - property
     - test
   * - the same seed gives the same records, another seed other parameters
     - test_same_seed_repeats
   * - 1 and 3 worker processes give the same records
     - test_jobs_do_not_matter
   * - a study resumed after 16 trials, after a short batch of 20 trials and
       after an exception in trial 10 repeats an uninterrupted one of 24
       trials, for every method (design review R9)
     - test_resume_repeats
   * - a trial left running in the journal is ignored on resume
     - test_resume_ignores_asked_trials
   * - a DesignError gives an infeasible trial and the study goes on, for
       every method
     - test_design_error_is_infeasible
   * - another exception stops the study with a DesignError
     - test_resume_repeats
   * - a journal of another method, seed, batch size or space is refused
     - test_other_journal_refused
   * - tpe finds a better feasible design than random in 48 trials
       (0.102 against 0.383 with seed 1)
     - test_tpe_beats_random
   * - every method keeps to the bounds and grid, and tpe and pymoo improve
       on their first batch
     - test_methods_improve
   * - one progress line per batch when asked, none otherwise
     - test_progress
