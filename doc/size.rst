Sizing
======

`docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7` sizes
gm_unit for the least integrated output noise of the filter at ff_cold, the
corner where tuning lowers Gm with the low MIM capacitance. It reads the
user's specification, the gm/ID tables of build/gmid and the ladder model,
and writes build/lpf5_8k/sizing.json, trials.csv, report.md, the chosen
sizes and their rendered netlist. `make adopt` copies the record into
design/lpf5_8k/.

Specification
-------------

spec/lpf5_8k.toml holds the filter (family, order, ripple, fc), the supply,
the design targets, the corners and the search ranges. Every number carries
its unit in its key (noise_uvrms, area_um2), and fc takes Hz with an
optional k or meg. A missing or unknown key, a number given as text with a
unit, a garbled or non-finite value, a missing corner, an unknown process, a
temperature outside the models' -55 to 150 C, a supply above the 5.5 V
rating of the devices, a search range beyond 100 um or 1000 uS, or a range
whose low end is not below its high end stops the command with one line
(tests/test_spec.py). The study checks its tables, its start designs and
its output folder before it writes anything.

The cell targets come from the budgets and from the gm_unit rows of the
sign-off: at most 2.6 uA per cell, THD at most 0.5 % at 1.0 Vpp, a Gm of 1
to 2 uS at tt at the nominal V_TUNE, a DC gain of at least 2000 and an excess
phase of at most 0.034 degrees. The DC gain is stricter than the 962 of the
sensitivity study's half budget and the phase is its half-budget figure
(`docladder proto --study`). The filter area must stay under 280000 um2.

Trials
------

The search varies Gm (0.8 to 2.0 uS in 0.05 uS steps) and the width and
length of the input pair, the tails, the PMOS sources and the cascodes, and
the length of the degeneration devices, on 0.5 um grids. The finger counts
are those of the layout generator (4, 1, 1, 1 and 2), the degeneration
devices are 1 um wide, and the cell carries 1.25 uA a side.

Every trial is scored twice. The tool's own equations predict the cell's
figures at tt, ss_hot and ff_cold, and the cell bench runs in ngspice on the
trial's schematic at the same corners, in the trial's own folder with one
thread. The constraints use ngspice's figures, apart from the filter area,
which is a plan estimate: twelve cells at the layout generator's own cell
size, the MIM capacitance at 2 fF/um2 times 1.5 for spacing and dummies, and
40000 um2 for CMFB, bias and routing. The generator's outline leaves out the
marker and implant layers that Magic adds, so the cell area of the hand
design reads 3427 um2 (`size.cell_area_um2`) against 3469 um2 in the GDS
(signoff's gm_unit.area_um2 in `make signoff`), 1.2 % low. This is a
listed miss (tests/test_size.py, strict xfail), worth about 500 um2 of the
filter's 350000 um2. The objective is ngspice's input noise
spectrum of the cell at ff_cold, summed over the twelve cells through the
ladder's noise gains and integrated from 100 Hz to 10 kHz.

Equations
---------

docladder/sizing.py reads the tables at each device's own bias. The pair's
source voltage is solved with its body effect, the tails sit at that voltage,
the PMOS sources at 0.9 V and the cascodes in between. V_TUNE is bisected for
the target Gm of the degenerated half circuit, with the degeneration
conductance read from the triode table at the solved source-to-body bias.
The DC gain combines the degenerated pair's and the cascode's output
resistance. The phase at 6.98 kHz adds the finite gain's lead to the lag of
the pair's charge, which reaches the drain directly (cdg) and through the
source node, whose own capacitance (css) delays it. Each device group's
noise is its tabled drain current noise at its own VDS, brought to the output
by the group's current division and referred to the input by Gm. THD comes
from a large-signal solution of the pair with the degeneration integrated
along its channel.

Every quantity is interpolated in its logarithm and in log(L), with a cubic
along VGS, because ID and the conductances change exponentially below
threshold.

Predictions against ngspice
---------------------------

`make check-predictions` compares the equations with ngspice on the
committed gm_unit schematic at tt. It fails, with a line for each miss, when
a figure is outside its tolerance.

=============================  =============  ===========================================
figure                         tolerance      reason
=============================  =============  ===========================================
gm_us at V_TUNE = 2.0 V        5 %            table interpolation and the bias replicas
                                              of the bench, each under 2 %
idd_ua                         5 %            twice IBIAS; the bench's mirrors copy it
                                              within about 1 %
a_dc                           15 %           output resistance is a small difference of
                                              conductances read 0.2 V apart in VDS
phase_deg_7k                   0.015 degrees  junction and degeneration-channel charge are
                                              left out; under half the 0.034 degree budget
noise of each device group     25 % in power  design review R6
at 100 Hz and 5 kHz
vn_in_uvrms                    15 % in rms    design review R6
=============================  =============  ===========================================

The cascodes' noise is printed but not judged, because it is a thousandth of
the total.

`docladder check-predictions` printed, for the committed gm_unit:

=======================  ===========  =========
figure                   predicted    ngspice
=======================  ===========  =========
gm_us                    1.4334       1.4215
idd_ua                   2.5          2.4773
a_dc                     2333         2343
phase_deg_7k             -0.0357      -0.0246
vn_in_uvrms              31.36        31.13
input at 100 Hz (nV)     196.0        195.0
degen at 100 Hz          99.4         100.2
tail at 100 Hz           654.6        687.5
source at 100 Hz         303.2        296.3
input at 5 kHz           66.5         63.3
degen at 5 kHz           99.4         100.2
tail at 5 kHz            186.3        184.9
source at 5 kHz          105.0        101.2
=======================  ===========  =========

THD is predicted but not judged. Across the three corners the prediction
reads 0.34 to 0.71 % where ngspice reads 0.24 to 0.43 %, so it is too coarse
for a tolerance that would catch a factor of 2. Its errors come from the
large-signal currents, which agree with ngspice's DC transfer within 1 % but
not in their curvature.

The noise_factor fault (tests/faults/noise_factor.patch) drops the factor of
2 of the two tail devices from the noise model. `make check-predictions`
then misses the tail group at both frequencies and the total, and signoff's
faults check requires that it fails there and passes on a clean copy.
tests/test_predictions.py doubles and halves each group in turn and shows
each caught, and places every other tolerance just past its limit in both
directions.


Results
-------

The study of record is `make size`, which runs `docladder size
spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7 --start
design/gm_unit/sizes.toml` with the full tables of `make gmid`. Its first
trial is the hand design of design/gm_unit/sizes.toml. Its report.md,
sizing.json and chosen sizes are in design/lpf5_8k/, where `make adopt` put
them, and the signed-off gm_unit is rendered from those sizes. The random
baseline is the same command with `--opt random --out build/lpf5_8k_random`.

==================================  ==========  ==========
figure                              tpe         random
==================================  ==========  ==========
wall time, 8 cores                  189 s       175 s
wall time, 2 cores                  532 s       542 s
feasible trials of 60               2           1
feasible trials other than the      trial 44    none
start
best filter noise at ff_cold        60.37       60.37
                                    uVrms       uVrms
best other than the start           62.66       none
                                    uVrms
==================================  ==========  ==========

The 2-core runs were confined with taskset to two cores each and ran side by
side on separate pairs, so they shared the memory system. Both gave trials
identical to the 8-core runs, parameter for parameter.

The study chose its start, so gm_unit keeps the hand sizes. Trial 44 is the
only other design that met every constraint. Three attempts are recorded.

=======================================  ===========================================
attempt                                  outcome
=======================================  ===========================================
targets of a DC gain of 1000 and no Gm   21 feasible of 60; the best, 66.33 uVrms, has
window, no start                         a Gm of 0.75 uS at tt and a DC gain of 1490 at
                                         ss_hot, so it misses two gm_unit rows; random
                                         found 81.27 uVrms with 9 feasible
the gm_unit rows as targets, no start    no feasible trial in 60
the gm_unit rows as targets, the hand    the hand design and trial 44 (62.66 uVrms)
design as the first trial
=======================================  ===========================================

The feasible region under the rows is narrow. The pair must be long for DC
gain but short for phase, and Gm must sit inside its window at tt while
V_TUNE stays inside its range at the other corners. Sixty trials find it
only near a design that already lies in it. The hand design's own figures
are in doc/gm_unit.rst.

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
