Design review
=============

The design review of the plan of lpf5_8k found twelve faults before design
work started, and a second set of cases was later read from the plan and the
specification. Each
row gives the failing case, its severity, the fix that the plan adopted and
the test or run that now covers it. A row whose part is not built yet names
the issue that will cover it and stays on signoff/pending under that part's
row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - With the cutoff taken at the last 0.1 dB crossing, C2 x 1.3 places
       that crossing in a passband dip, tuning raises Gm 1.78 times and the
       ripple reads 0.094 dB, so the fault passes.
     - Tune on the -3 dB crossing (cutoff = f_3dB / 1.134718) and measure
       the ripple over the fixed band 10 Hz to 8 kHz.
     - tests/test_ladder.py: C2 x 1.3 reads 0.540 dB, a cell DC gain of 150
       0.277 dB and the nominal 0.100 dB after tuning. C2 x 1.15 reads
       0.236 dB, not the review's 0.205 dB, and stays a listed miss. The
       c2_scaled fault in signoff comes with the filter.
   * - R2
     - high
     - The gm/ID tables had no source-to-body bias, so the degeneration
       conductance, C_k, the ICTRL mapping and the degeneration noise came
       out twice too large.
     - NMOS tables gain a VSB axis, the triode table is indexed by VG minus
       VS, and every corner is swept at its own temperature.
     - The tables of `docladder gmid sweep` carry VSB from 0 to 1.0 V and a
       triode table by VG minus VS, at each corner's temperature.
       tests/test_gmid.py reproduces the probe, 1.206 uS against 1.2 uS. The
       gm_unit hand calculation takes the degeneration conductance at its
       simulated bias (see the R2 note below).
   * - R3
     - high
     - The element values were computed with the rounded constant 17.37 and
       the test was loosened to hide the error.
     - Closed form from epsilon^2 = 10^(Ap/10) - 1 and an exact comparison
       with the published f_k at four decimals.
     - tests/test_proto.py compares round(f_k, 4) exactly with Table I as
       copied into tests/fixtures, and g1 = 1.14685 and the constant 17.37
       both miss it.
   * - R4
     - medium
     - Extraction was capacitance only.
     - parasitics = "rc" for lpf5_8k and gm_unit.
     - gm_unit is extracted with parasitics = "rc" in `signoff run`; see the
       R4 note below for the time it took.
   * - R5
     - high
     - The run budget allowed 120 minutes on two cores.
     - 60 minutes on any machine, 45 as the target with two cores.
     - .ci/run timed with the whole run confined to two cores; see the R5
       note below.
   * - R6
     - high
     - A factor of 2 dropped from one noise term moves the total by only
       -13.8 % at tt.
     - Compare each device group and the density at 100 Hz and 5 kHz within
       25 % in power, and the total within 15 % in rms.
     - `make check-predictions` compares each group at 100 Hz and 5 kHz in
       power and the total in rms. The noise_factor fault drops the tail
       group's factor of 2 and must fail it in signoff, and
       tests/test_predictions.py doubles and halves each group in turn.
   * - R7
     - medium
     - An unmet stretch row on the pending list would block a release.
     - Not adopted. Unmet stretch rows stay on the list.
     - The docladder:stretch rows of signoff/pending.
   * - R8
     - medium
     - i(ibias) is not a vector, i(vdd) is negative for a supply that
       delivers current, and db() of an exact 0 voids an ac run.
     - Supplies through 0 V ammeters with the sum printed positive, and a
       floor of 1e-15 on the rejection denominators.
     - The gm_unit bench reads idd_ua through the 0 V ammeter vidd and
       prints it positive. The rejection ratios come with the ac bench.
   * - R9
     - low
     - A resumed size study does not repeat an uninterrupted one.
     - Derive each batch's sampler seed from the seed and the finished-trial
       count.
     - tests/test_optimize.py (test_resume_repeats) resumes after 16 trials,
       after a short batch and after an exception, for every method, and
       compares with an uninterrupted study.
   * - R10
     - high
     - Plain PMOS sources give an integrator DC gain of 110 to 600 and a
       ripple of 0.26 to 0.39 dB before mismatch.
     - Cascode the PMOS sources and check the gain at nodes 1 and 5.
     - The sensitivity study of `docladder proto --study` and the gm_unit
       bench's a_dc at three corners; see the R10 note below.
   * - R11
     - high
     - Tuning holds Gm/C, so the low MIM corner lowers Gm and raises the
       noise at ff_cold.
     - Budget and optimise the noise at ff_cold.
     - `docladder size` minimises the filter noise at ff_cold and scores
       every trial at all three corners. The ac bench's noise at three
       corners comes with the filter.
   * - R12
     - high
     - The degeneration node's phase lead doubles with the layout's junction
       areas and is worth 0.157 dB of ripple.
     - Write ad, as, pd and ps from the layout generator's geometry, hold
       the lead time constant to 10 ns and check the phase at 6.98 kHz on
       the extracted cell.
     - The gm_unit bench's phase_deg_7k on the extracted netlist at three
       corners; see the R12 note below.

Second review
-------------

These cases were found by reading the plan. They are numbered as in the
issue that raised them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - The integrating capacitors float between the two sides of a node, so
       the common mode sees only parasitics and the CMFB loop of node 1 can
       cross unity near 6 Mrad/s with little phase margin. No figure needs
       the common mode to settle.
     - A supply-ramp and common-mode-step transient on the extracted filter
       at every corner, with a step that resolves the CMFB loop, which fails
       unless all five nodes settle to VCM.
     - Not built yet. The rule is the pending row docladder:cell:cmfb:settle.
   * - C2
     - high
     - Nothing measures the stopband. A 20 fF differential feedthrough from
       input to output holds the response near -61 dB at 80 kHz and above
       while every passband row passes.
     - The ac deck sweeps the extracted filter to at least 10 MHz, prints the
       worst stopband gain and a project row bounds it.
     - Not built yet. The rule is the pending row
       docladder:command:verify:stopband.
   * - C3
     - medium
     - With equal terminations an even-order Chebyshev ladder is lossless at
       DC. For order 2 and 0.1 dB (g1 = 0.8430, g2 = 0.6220) the gm-C model
       gives H = 2 / (2 + 1.465 s + 0.5244 s^2), 0 dB at DC and -0.338 dB at
       the band edge, where -0.1 dB is specified. The figures were computed
       with numpy from that transfer function.
     - Synthesise the modified Chebyshev response with a reflection zero at
       DC for even orders, with its own f_3dB ratio, and test order 4 against
       a passive ladder.
     - Not built yet. The rule is the pending row
       docladder:command:proto:even_order.
   * - C4
     - high
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and a
       negative device contribution can hide inside a positive total and
       pass the noise row, while an optimiser is drawn towards it.
     - Read every device's contribution at each corner's tuned point and
       fail on a negative one, compare the degeneration group with 4kTg
       there, and apply both checks to sizing trials.
     - For gm_unit, `docladder handcalc` fails on a negative or non-finite
       device contribution (tests/test_handcalc.py). The filter-level check
       is not built yet and is the pending row
       docladder:command:verify:device_noise. See the C4 note below.

The cell at the filter's operating points
-----------------------------------------

These are the cases of the filter-step review (G1 to G4, D1, D2 and D4) that
gm_unit itself answers. G5 and the node's part of D4 come with the CMFB in
the next section, and D3 and D5 belong to the lock and the noise budget.
Each figure names its run: "spec run" is the whole `signoff run
signoff/lpf5_8k.toml` of `.ci/run` on a clean clone of commit dc36222, on
the extracted cell, and "crossings" the run recorded in the gm_unit
document, section Corner crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - G1
     - high
     - The cell bench tuned to a fixed 1.25 uS while the filter holds Gm
       over C. At the capacitance-corrected points THD read 0.75 % (ff_cold)
       and 0.66 % (ss_hot), the noise 467 nV/rtHz at ff_cold, and THD 2.36 %
       at the 6 kHz end.
     - The bench measures a kit MIM unit at its corner and tunes to the
       design Gm times its capacitance over the typical one, in the lowest
       band that reaches it. It measures the range ends at 0.75 and 1.25
       times that Gm. New rows stand beside the old ones.
     - Rows gm_unit_tuned, gm_unit_noise_density_tuned, gm_unit_noise_tuned,
       gm_unit_range_low and gm_unit_range_high, met at every corner (spec
       run: 249 to 299 nV/rtHz). tests/test_cell_bench.py runs the bench on
       a stand-in cell of known Gm per band: the band picked, V_TUNE, and
       each range end just either side of its limit.
   * - G2
     - high
     - I_tail/Gm was 1.0 V, so THD read 1.32 % at 1.5 Vpp.
     - Cell targets of 0.3 % at 1.0 Vpp and 1 % at 1.5 Vpp at each tuned
       point.
     - Rows gm_unit_thd_tuned and gm_unit_thd_tuned_15, stretch rows then
       and binding since the filter issue: 0.078 and 0.736 % at tt, 0.183
       and 0.293 % at ff_cold, 0.445 and 1.785 % at ss_hot (spec run). The
       ss_hot miss stays on signoff/pending as
       docladder:command:size:thd_tuned: the pair alone reads 0.39 % there
       with 1.28 uA a side under the 2.6 uA row. With the 24 / 40 um tails
       the CI run on commit 702c54b reads 0.330, 0.560 and 0.152 % and
       0.998, 1.662 and 0.475 % (tt, ss_hot, ff_cold), and both rows stand
       on signoff/pending.
   * - G3
     - medium
     - The DC gain of 2330 at VCM fell to 1711 at VCM - 0.25 V (tt) and 1406
       (ss_hot).
     - The DC gain is also held at VCM +- 0.25 V, at least 1000.
     - Rows gm_unit_gain_low and gm_unit_gain_high: 1404 to 2104 and 2499
       to 2955 (spec run).
   * - G4
     - medium
     - At ff 85 C and 3.0 V the range above VCM shrank to 0.35 V and the DC
       gain read 1949, because VCP was referred to VDD.
     - The bench's cascode replica sits 0.65 V above VCM, and the sources
       are 8 um wide.
     - Crossings: at ff 85 C and 3.0 V a_dc_high reads 2332 and a_dc 1957.
       The DC gain stays under 2000 at ff 85 C (1976 at 3.3 V), limited by
       the NMOS side, and is listed on signoff/pending as
       docladder:study:crossings:gm_unit_gain.
   * - D1
     - critical
     - The degeneration's conductance at a fixed gate is 2.28 times higher at
       ff_cold than at ss_hot, so V_TUNE alone left 0.31 V of overdrive at
       the ff_cold tuned point.
     - Four matched units in three segments (1, 1 and 2 units) give bands of
       1 to 4 units, with V_TUNE from 2.0 to 2.95 V in each.
     - The overdrive at the tuned points is 0.93, 1.10 and 0.94 V at tt,
       ss_hot and ff_cold (operating point of a scratch copy of the
       schematic bench, gm_unit document, section Devices). The filter's
       THD at ff_cold comes with the tran bench.
   * - D2
     - medium
     - The operating-point table used 0.89 and 1.115 for the tuned Gm.
     - The bench measures the kit's MIM unit at its corner: 0.8816 at
       ff_cold and 1.1255 at ss_hot (spec run), against the plan's 0.879
       and 1.124. The kit's area and perimeter coefficients give 0.8754
       and 1.1291, and its simulation model, which the filter will see,
       gives the bench's figures.
     - tests/test_cell_bench.py runs the bench's own MIM lines under the
       kit's low, typical and high libraries and compares the ratio with
       the coefficients within 1 %, and with 1 at the typical corner within
       1e-5.
   * - D4
     - high
     - A node 10 mV below VCM raised Gm by 4.19 % at ff_cold.
     - The overdrive of the bands lowers the sensitivity. The bench prints
       gm_cm_pct, and `docladder handcalc` compares it with a hand figure
       from the triode table.
     - gm_cm_pct of 0.99, 0.83 and 0.98 % at tt, ss_hot and ff_cold (spec
       run). The second opinion is in the gm_unit document, section Hand
       calculation. The node's common-mode error comes with the CMFB (next
       section).

The bias, the common-mode loop and the capacitors
-------------------------------------------------

These are the cases of the filter-step review that the schematics of
tune_bias, cmfb and cap_c1 to cap_c5 answer, and the cases found while they
were built. "cmfb run" is `signoff sim signoff/lpf5_8k.toml cmfb` at each
corner on commit 369124f, with the extracted gm_unit and the cmfb schematic,
and "crossings" the runs recorded in the cmfb and tune_bias documents,
sections Corner crossings. The rows of these cells are stretch rows until
their layouts land, because signoff fails every row whose bench holds a cell
without a layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - G5
     - high
     - A 10 uS CMFB amplifier driving node 1's eight source gates gave 24
       to 27 degrees of phase margin by loop-break, and an ideal high-gain
       CMFB oscillated. A proportional loop alone also ties the static
       error to the crossover (e wc C = dI), so 2 mV with 30 to 50 nA of
       mismatch would need a crossover of several MHz.
     - cmfb is a proportional-integral loop. A diode-connected pfet masters
       the sources, a proportional path of one twelfth of a pair device
       sets the crossover well below the diode's pole, and an integrating
       path with 2.4 pF and a trim device gives the DC gain. gm_unit is
       unchanged.
     - Row cm_pm_deg by double injection at the cmfb output with
       node 1's load, then a stretch row and now binding: 77.7, 83.9 and 75.1 degrees at tt, ss_hot and
       ff_cold (cmfb run), 75.7 and 78.6 degrees at ss
       -40 C and at ff 85 C with 3.0 V (crossings). The step's second
       opinion, rows cm_pm_step and cm_fc_step. tests/test_cmfb.py reads a
       stand-in loop of known margin within 0.5 degree. The filter's
       supply-ramp and common-mode-step transient is row
       lpf5_8k_cm_settle (F2 below).
   * - D4
     - high
     - A node 10 mV below VCM raised the conductance of the two cells it
       drives by 4.19 % at ff_cold.
     - The integrating path holds the node's static error to the offset of
       its own pairs (800 um2 a device) and mirror (in strong inversion).
     - Rows cm_error_mv at the three corners and cm_error_mismatch
       over 40 mismatch samples at tt, both at most 2 mV: with the cmfb of
       that step 0.27, 0.30 and 0.24 mV (cmfb run), and at most 1.34 mV over
       the samples (cmfb document, section Results). The linear sensor of
       the filter issue (F1) broke the mismatch row: 35 of the 40 samples
       lie over 2 mV and the largest reads 43.5 mV in the CI run on commit
       702c54b, so the row stands on signoff/pending as a miss. The filter's
       static error over its five nodes is row lpf5_8k_cm_error_mv.
   * - B1
     - medium
     - At ss -40 C and VDD = 3.0 V the cascode head that tune_bias gives
       reads 0.491 V above VCM, under the row's 0.5 V, because the head
       diode's body sits at VDD.
     - Open. Tying the body to its source removes the VDD term but spreads
       the head over 0.37 to 0.69 V with temperature.
     - Listed on signoff/pending as docladder:study:crossings:tune_bias_head
       (tune_bias document, section Corner crossings).
   * - K1
     - medium
     - Whole 20 um units, an equal number in each half, miss the
       capacitors by up to 2.4 % (C2 and C4), which the ripple budget
       cannot carry.
     - Each half takes whole units and one fractional unit of the same
       width, on a 0.01 um grid, and `docladder capacitors` refuses a plan
       more than 0.2 % off its target.
     - The drawn values lie within 0.001 % of their targets, and `make
       check-capacitors` compares each netlist in ngspice with the kit's
       model and its area and perimeter coefficients (capacitor arrays
       document, section Second opinion).

The whole filter's common-mode loops
------------------------------------

These are the cases of the filter issue, which assembled lpf5_8k from its
cells and made its five common-mode loops the subject. "CI run" is the whole
`signoff run signoff/lpf5_8k.toml` of `.ci/run` on a clone of commit
702c54b, with the extracted gm_unit and the schematics of the other cells.
The review build is the one the issue records, on the cells before it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - critical
     - In the review build a 0.3 Vpp tone at the output gave THD of 22.6 %
       and node common modes from -0.52 to +1.45 V about VCM, and 1.0 Vpp
       gave no output: the cmfb's sensor turned the nodes' differential
       into common-mode error of even order (cmfb document, section
       Sensor).
     - A linear sensor: each side of a node has its own pfet pair against
       VCM, degenerated by triode devices whose gates sit two diode drops
       below the tail node, so the pair's transfer is odd and the sum of the
       two sides holds the common mode alone. Node 1 carries two grounded
       MIM units a side, and the integrator mirrors are 18 to 1.
     - The loop bench rows, met on the schematic in the CI run: cm_pm_deg
       69.3 degrees at the least, lpf5_8k_cm_pm_swing_deg 51.2 at 0.75 V
       differential, lpf5_8k_cm_range 0.957 mV, lpf5_8k_cm_error_mv
       0.275 mV (cmfb document, section Results). The tones bench, whose
       rows have no figure yet (F3).
   * - F2
     - critical
     - After a supply ramp the nodes latch, odd nodes near VSS and even
       nodes near VDD, and cycle over milliseconds.
     - Open. The cmfb's proportional path moves its diode by about 4 %, so
       only the integrator, at about 0.3 V/ms, turns the sources far
       (lpf5_8k document, section Start-up). A pfet from CMk to VSS on
       each side, gated by the node, left the windows at tt 836 to
       1555 mV from VCM in a scratch run; clamps on INT are the next
       attempt.
     - Row lpf5_8k_cm_settle, 0 at every corner in the CI run, on
       signoff/pending.
   * - F3
     - high
     - The filter's operating point fails in ngspice's Newton, gmin and
       source stepping at many corners and ICTRL values, and the fallback
       of a 10 us transient leaves the nodes 1.1 to 1.6 V from VCM with no
       message but a note, so the tuning and the tones ran from a state
       that is no operating point.
     - The tones run only from a tuned working point (tune_ok = 1 and every
       node within 50 mV of VCM); otherwise the deck says so in one line and
       `docladder.cm_tones` withholds every tone figure. The loop bench
       takes each rail point again with gmin stepping when source stepping
       alone falls back, and prints cm_range_mv undecided when both do.
     - tests/test_cm_tones.py (a bench that declined, a log without the
       line, a missing log) and tests/test_lpf5_8k_benches.py (the guard
       and the retries are in the rendered decks). In the CI run the tones
       bench found no working point at any corner, so rows
       lpf5_8k_tail_droop_pct, lpf5_8k_cm_ripple_mv and lpf5_8k_cm_growth
       stand on signoff/pending without a figure.
   * - F4
     - high
     - The loop bench at ff_cold ran past signoff's 30 minutes in the CI
       of commit 099deb8, and the tones bench at tt with it, so the CI
       failed after 2269 s.
     - KLU in the three filter benches, and source stepping alone first
       at the rail points of the loop bench.
     - The CI run took 2655 s with the loop bench at 1152, 371 and 1422 s;
       the rail points took about 25 s each at tt and ff_cold with source
       stepping alone against about 100 s (cmfb document, section Loop
       bench). The CI run on commit 900b2ef, with the rail points taken so,
       took 2004 s with the loop bench at 693, 376 and 875 s.
   * - F6
     - medium
     - A node's static error of a few tenths of a mV lies under ngspice's
       convergence step at VCM (reltol 1e-3 of 1.65 V): at tt with a writer
       at VSS, gmin stepping and source stepping alone read 0.685 and
       1.461 mV in scratch runs, and source stepping alone read 0.685 mV in
       the CI run on commit 900b2ef.
     - Open: reltol 1e-5 had not converged on the loop bench's first
       operating point after 7 minutes. The spread is stated beside the
       figure.
     - cmfb document, section Loop bench; both readings lie under the row's
       2 mV.
   * - F5
     - high
     - The linear sensor's small devices give node 1 a static error of up
       to 43.5 mV over 40 mismatch samples at tt (35 over 2 mV), where the
       cmfb of 800 um2 pairs read at most 1.34 mV.
     - Open: the integrating path's units and mirrors must grow, which
       moves the loop's zero and its margins.
     - Row cm_error_mismatch, now binding and on signoff/pending with its
       figure.
   * - F7
     - high
     - At ff_cold a DC differential input of 0.75 V makes the whole filter
       unstable; the nodes latch at the rails.
     - Open; no row binds there.
     - None: the loop bench holds neighbours ideal (cmfb document, section
       Results).

Review of the landed tool steps
-------------------------------

After the first cell and the tool steps landed, the commands were run with
76 bad inputs, a seeded mutation draw was run on the measurement and
calculation code, and the tests were read. The failing
cases and their fixes are below. Every bad input of this table has a case in
tests/test_inputs.py that asserts exit status 2, a single line starting
`docladder:`, no standard output, and no file written in the working folder.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - A binary file or a folder given as the specification or as a sizes
       file ended in a UnicodeDecodeError or IsADirectoryError traceback.
     - Every input file is read by one reader that turns a missing, binary,
       unreadable or folder path into one line.
     - tests/test_inputs.py, with tests/cases/binary.toml
   * - V2
     - high
     - A sizes file with a number in place of the device or V_TUNE table
       raised TypeError or AttributeError, and a width of nan was written
       into the netlist with exit status 0.
     - Each table of a sizes file is checked for its type and its keys, an
       unknown key is refused, and every number must be finite and inside
       the kit's range (0.42 to 100 um a finger, l of 0.5 to 100 um, V_TUNE
       within the supply). The specification's numbers are held to finite
       values, search ranges to 100 um and 1000 uS, the supply to the
       devices' 5.5 V, VCM below VDD and temperatures to -55 to 150 C.
     - tests/test_inputs.py, tests/test_render.py, tests/test_spec.py, each
       with a case just past each end of a range and one at the end
   * - V3
     - medium
     - `netlist --out` naming a folder and `layout --out` or `size --out`
       naming a file ended in a traceback.
     - Output paths are checked before anything is written.
     - tests/test_inputs.py
   * - V4
     - medium
     - `handcalc --vtune 10` ran with 10 V on a 3.3 V supply and `--vtune
       nan` reached ngspice. `gmid sweep` passed nan widths, lengths and VSB
       to ngspice and did not check VSB at all. `proto --fc 1e400` was
       reported as not above 0 Hz, `--order -3` as not a whole number, and
       `--fc 1e-300` printed f1_khz = 0.0000 with exit status 0. A
       Butterworth filter refused `--ripple 0`.
     - `--vtune` must lie in the sizes file's V_TUNE range. Lists of numbers
       must be finite, and VSB must lie between 0 and 1.65 V, so that the
       gate stays within 4.95 V. The cutoff must be finite and lie between 10
       Hz and 100 MHz, and each message names the actual fault. A
       Butterworth filter takes no ripple or 0.
     - tests/test_inputs.py
   * - V5
     - medium
     - Work was done before the input was checked. `size` with missing
       tables created an empty build/lpf5_8k, `handcalc --corner tt nokit`
       ran tt in full before it refused nokit, `check-predictions` ran the
       whole cell bench before it found a missing or garbled netlist, and
       `proto --study --family butter` printed the prototype before it
       refused the study.
     - Every corner, the sizes, the netlist's gm_unit subcircuit and its
       ports, the tables, the start designs, ngspice, Magic and the kit's
       files are checked before the first run or write.
     - tests/test_inputs.py
   * - T1
     - medium
     - tests/test_predictions.py built its predicted figures as a copy of
       the simulated ones, tests/test_handcalc.py compared a value with
       itself and tests/test_geometry.py compared two constants that are
       both 0.29 um.
     - Predicted and simulated values differ inside each tolerance, in both
       orders, with the expected misses worked by hand. The end and shared
       strip widths are each read from Magic's extraction of a one-finger
       and a three-finger device of the kit's generator.
     - The same files
   * - T2
     - low
     - Five `pytest.raises(DesignError)` without `match` passed on any
       error.
     - Each names its message.
     - tests/test_layout.py, tests/test_proto.py, tests/test_sensitivity.py
   * - T3
     - medium
     - The layout test skipped when the kit's Magic start-up file was
       missing and checked only that the GDS was not empty.
     - A missing kit file fails. The GDS is read with KLayout, and its single
       top cell, each port's label on drawn metal and the count of gates (18
       fingers and 4 dummies) are checked. Its outline is compared with the
       generator's, which is a listed miss (L1).
     - tests/test_layout.py
   * - T4
     - low
     - The area test retyped the formula of size.py and took its bounds from
       the same layout generator.
     - The study's cell area is compared with the outline of the GDS that
       Magic writes, read with KLayout. This is a listed miss (L1).
     - tests/test_size.py
   * - T5
     - low
     - tests/test_rlc.py kept 0.238 dB from its own earlier ngspice run, and
       tests/test_sensitivity.py held bands of 0.15 to 0.22 dB and 440 to 510
       with no source.
     - Each value is derived a second way inside the test: the tuned ripple
       and the spread of a chain-matrix model of the ladder, and the DC gain
       for the budget from a 0.1 % scan of the same model.
     - The same files
   * - L1
     - low
     - The GDS spans 93.93 x 36.94 um (3469 um2) where the generator's
       outline is 93.45 x 36.675 um (3427 um2), because the kit's device
       generators add hvi and the p+ implant 0.24 um beyond it at both sides
       and 0.26 um below. The sizing study's cell area is 1.2 % low. The
       segmented cell of issue 10 spans 93.93 x 58.055 um in the GDS and
       93.41 x 57.795 um in the generator, with hvi 0.26 um beyond it at both
       sides and below.
     - Not fixed. It is about 500 um2 of the filter's 350000 um2, and the
       sign-off's area row reads the GDS itself.
     - Strict xfails in tests/test_layout.py and tests/test_size.py

Mutants
~~~~~~~

The review's draw (seed 20261224, 20 sites) left seven mutants alive. Four
are killed by tests written for them. Three change nothing that a test can
observe, and are kept as equivalent for the reasons given. The review did
not record its sites, and a draw written again from its description (one
line in twenty drawn from the lines that hold an operator, a number or a
min or max call, then one mutation drawn on the line) picks other sites
with the same seed. Its survivors, on the landed tree and on the repaired
one, are M8 to M10 below and four more that are now killed or gone: the
sign of the per-integrator study, the printed spread, the mean of the
mismatch draws (killed by tests/test_sensitivity.py) and the default sample
count of the study, which now has a single default, in the command.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - id
     - mutant
     - result
   * - M1
     - predictions.py prints the total-rms tolerance of a miss as 100 /
       tolerance
     - Killed by the text of each kind of miss line
       (tests/test_predictions.py).
   * - M2
     - handcalc.py subtracts the tail's gds from the degeneration's in the
       input group's thermal noise
     - Killed by an exact hand formula with a tail gds of 1 uS
       (tests/test_handcalc.py).
   * - M3
     - handcalc.py prints gm_hand_us as 1e6 / gm_hand
     - Killed by reading the printed lines back (tests/test_handcalc.py).
   * - M4
     - sensitivity.py changes the bisection bracket of the study
     - The study is now run by tests/test_sensitivity.py and its figures are
       compared with a chain-matrix model. A bracket that leaves out the
       threshold (a low end of 1000, or a high end of 100) is killed. A
       bracket that still holds it (a low end of 11 or 20 in place of 10) is
       equivalent. The bisection then ends within about 1e-6 of the same
       threshold and prints the same whole number.
   * - M5
     - sensitivity.required tests rise > budget as >=
     - Equivalent. The two differ only when a ripple rise equals the budget
       exactly in floating point, which no bisection step meets.
   * - M6
     - handcalc.py reads its white-noise figure at 2000 Hz in place of 1000
       Hz
     - Equivalent. The figure is the channel thermal part (.id) alone, which
       is white.
   * - M7
     - the ladder is tuned to 0.02 Hz in place of 0.01 Hz
     - Equivalent. At 8 kHz the tuned ripple is the same to nine decimals
       for tolerances of 0.01 and 0.02 Hz, nominal and at a DC gain of 474.
   * - M8
     - sensitivity.py states the paper's mismatch deviation as 0.1 dB in
       place of 0.05 dB
     - Killed. The study's printed paper figures are compared with the text
       of the reference (tests/fixtures/tan_gray_sensitivity.txt).
   * - M9
     - gmid.py refuses a gm/ID equal to the last point of the falling curve
     - Killed by a case at each end of the falling curve and one just past
       each (tests/test_gmid.py).
   * - M10
     - gmid.py clips the upper index of an axis at 0 in place of 1
     - Equivalent. The two differ only for a value at or below the first
       point of the axis. The pair is then the last and the first point,
       the fraction is clamped to 1 and the whole weight falls on the first
       point, as it does with the clip at 1.

Notes from the runs
-------------------

The figures below name the command that produced them.

R2
  `docladder handcalc --corner tt ss_hot ff_cold` takes each degeneration
  device's gds from the operating point at its real source-to-body bias. At
  V_TUNE = 2.0 V it reads 4.51 uS at VSB = 0.54 V (tt), 3.28 uS at 0.57 V
  (ss_hot) and 6.89 uS at 0.50 V (ff_cold), and the hand Gm built on it lies
  within 0.4 % of the bench's gm_us on the extracted netlist.

R4
  gm_unit is extracted with parasitics = "rc". In `make signoff` the pex
  check took 4 s and found 307.9 fF and 636 resistors of wiring.

R5
  .ci/run on a clean clone of commit a2fbd64, with an empty HOME and the
  whole run confined to two cores by taskset, took 637 s, with 740 tests
  passed and 3 strict xfails in 202 s, the spec check in 232 s and the
  faults in 60 s. It adds tune_bias's and cmfb's benches at three corners,
  cmfb's operating-point bench over 40 mismatch samples, and the capacitor
  and V_TUNE second opinions. The cmfb loop bench took 76 s a run on the
  extracted gm_unit until its operating point was given a start, because
  every analysis reached it by gmin stepping; with the start it takes about
  20 s, and a mismatch sample about 2 s.

  .ci/run on a clean clone of commit dc36222, with an empty HOME and the
  whole run confined to two cores by taskset, took 538 s, with 574 tests
  passed and 3 strict xfails in 157 s, the spec check in 213 s and the
  faults in 48 s. The segmented cell's bench tunes four times and runs six
  transients a corner, and the reduced gm/ID sweep holds the 60 um chains.
  The run contains the tests, the sensitivity study, the reduced gm/ID
  sweep, the layout build, the guard-ring check and the whole `signoff run`
  with its three faults. Before issue 10, on commit fb98f89, the same run
  took 238 s (138 s before the review of the landed tool steps), with 364
  tests passed and 3 strict xfails in 109 s.

R8
  The gm_unit bench reads the cell's supply through the 0 V ammeter vidd and
  prints idd_ua positive: 2.476 uA at tt on the extracted netlist.

R10
  The sensitivity study (`docladder proto --family cheby --order 5 --ripple
  0.1 --fc 8k --study`) puts the cell DC gain at 474 for the whole 0.06 dB
  systematic budget and at 962 for half of it, with f1/f0 of 1698 for the
  other half. This model gives a smaller rise than the review did: the same
  command prints 0.0145 dB at a DC gain of 2000, against the review's
  0.04 dB. With cascoded sources the extracted cell's a_dc is 2330 (tt), 2067
  (ss_hot) and 2612 (ff_cold) in `make signoff`. Schematic sweeps with a
  scratch copy of the cell bench, made during the hand sizing and not kept,
  showed that
  2 um cascodes held ss_hot near 500, because of their low intrinsic gain
  there, and 4 um cascodes fixed it. The remaining limit is the input pair's
  drain resistance, raised by the degeneration, and a longer pair costs
  phase (see R12).

R12
  The template writes ad, as, pd and ps from the layout generator's strips,
  and Magic extracts the same values (tests/test_geometry.py). On the
  extracted cell the integrator's excess phase at 6.98 kHz is -0.023 (tt),
  -0.029 (ss_hot) and -0.014 (ff_cold) degrees, within the cell's row of
  0.05 degrees. Gm itself shows no lead. It lags by 23.2, 27.3 and 18.0 ns,
  because the input pair's gate-drain transcapacitance passes the input to
  the outputs around the degeneration, and the finite DC gain's lead of about
  0.035 degrees partly cancels it. The lag is the stretch row gm_unit_lead.
  The segmented cell of issue 10, with its tails as chains of three 20 um
  devices, lags by 2.2, 2.2 and 1.7 ns on the extracted netlist and reads
  0.029, 0.034 and 0.026 degrees, so the stretch row is met and its pending
  row is gone.

C4
  For gm_unit the case does not arise. The degeneration devices' channel
  noise is 0.80 to 0.83 of 4kT gds at V_TUNE of 2.0, 2.95 and 3.3 V at all
  three corners (`docladder handcalc --corner tt ss_hot ff_cold --vtune V`).
  The 3.3 V point was run before `--vtune` was held to the sizes file's
  V_TUNE range, whose top is 2.95 V, and the command now refuses it. The
  filter's own check waits for the ac bench.
