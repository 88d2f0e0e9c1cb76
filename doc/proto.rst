Prototype and sensitivity study
===============================

`docladder proto` synthesises the doubly terminated lowpass prototype, maps
it onto the gm-C leapfrog ladder and, with `--study`, runs the sensitivity
study that sets the integrator DC gain and phase needed for lpf5_8k.

Synthesis
---------

Chebyshev element values come in closed form from epsilon^2 = 10^(Ap/10) - 1,
with beta = 2 asinh(1/epsilon), which equals ln coth(Ap / (40 / ln 10)).
Nothing is rounded. Butterworth values are 2 sin((2k - 1) pi / 2n). Orders 2
to 9 are accepted. The source is 1 ohm and the first element is a shunt
capacitor. For odd orders the load is 1, so every cell of the ladder is one
unit cell. For even Chebyshev orders the load g(n+1) is a conductance after
the last series inductor. The gm-C mapping realises it with a termination
cell of 1/g(n+1) times the unit Gm at the last node and takes the output as
1/sqrt(g(n+1)) times that node's voltage, so the passband maximum is 0 dB.
Identical unit cells cannot realise that termination (second review, C3).

`docladder proto --family cheby --order 5 --ripple 0.1 --fc 8k` prints:

==========  ==========  ==========  ==========  ==========  ==========
g1          g2          g3          g4          g5          g6
==========  ==========  ==========  ==========  ==========  ==========
1.146813    1.371213    1.975003    1.371213    1.146813    1.000000
==========  ==========  ==========  ==========  ==========  ==========

============  ======  ======  ======  ======  ======
              f1      f2      f3      f4      f5
============  ======  ======  ======  ======  ======
f_k (kHz)     6.9759  5.8343  4.0506  5.8343  6.9759
============  ======  ======  ======  ======  ======

The -3 dB frequency is 1.134718 fc, 9077.7 Hz. The f_k equal Table I of
"Fully Integrated Analog Filters Using Bipolar/JFET Technology" at four
decimals. tests/test_proto.py compares them exactly with the table as copied
into tests/fixtures, and checks that g1 = 1.14685 (6.9756 kHz) and the
rounded constant 17.37 both miss it.

The frequency accepts 8k, 8000 and 8e3, from 10 Hz to 100 MHz. A Butterworth
filter has no ripple, so `--ripple` is left out or given as 0 for it, and a
Chebyshev filter takes 0.1 dB when it is left out. A garbled or non-finite
frequency (8kk, -8k, 0, 1e400), one outside that range, an order outside 2
to 9, a ripple outside 0 to 3 dB or an unknown family gives one line starting
`docladder:` and exit status 2, and the study of an even order or a
Butterworth filter is refused before anything is printed.

Ladder model
------------

docladder/ladder.py writes the state equations of the architecture for any
order. Two input cells drive node 1, a termination cell loads each end, and
two couplings join each inner pair of nodes, which is twelve cells for the
fifth order. Each cell can carry a finite DC gain (an output conductance of
Gm/A at the node that it drives, so node 1 sees four of them), a second pole
or a lead zero, and a gain error. Each integrator can carry its own
capacitance error. The model gives the differential response and the gain
from each cell's input-referred noise to the output. At low frequency that
gain is 0.5 for all twelve cells of lpf5_8k.

Two second opinions check the model. The poles of the ideal ladder equal
those of scipy.signal's Chebyshev and Butterworth prototypes to 1e-9, for
Chebyshev orders 4, 5 and 9 and Butterworth orders 3 and 8
(tests/test_proto.py). The passive doubly terminated RLC
ladder, simulated in ngspice by docladder/rlc.py, agrees with the model
within 1e-13 dB and 2e-13 degrees at 1, 5, 7.9, 9.08 and 20 kHz, nominal,
with C2 x 1.3 and with a cell DC gain of 150, and for the fourth order at
0.5 dB (`python3 -m pytest tests/test_rlc.py`). The same comparison differs
by 1.84 dB and 11.7 degrees with C1 and L2 swapped and by 10.95 dB with C3
doubled, so its tolerance of 0.001 dB catches either.

Measurements
------------

The filter benches and the model share one set of definitions.

============  ================================================================
figure        definition
============  ================================================================
f_3dB         the unique -3.0103 dB crossing of the gain, bracketed by a
              20-point sweep and closed by bisection
cutoff        f_3dB / 1.134718 for this prototype; `docladder proto` prints
              the ratio for each prototype
tuning        bisection of log(scale) on every Gm between 0.5 and 2, at most
              24 steps, until the cutoff is within 4 Hz of fc
ripple_db     max minus min of the gain from 10 Hz to fc, 200 points a decade
============  ================================================================

The cases of the first design review read as follows after tuning
(tests/test_ladder.py).

===================  ==========  =======  ===========================
case                 review      model    ngspice RLC ladder, tuned
===================  ==========  =======  ===========================
nominal              0.100 dB    0.100    0.1000
C2 x 1.3             0.54 dB     0.540    0.5409
C2 x 1.15            0.205 dB    0.236    0.2380
cell DC gain of 150  0.29 dB     0.277    0.2781
===================  ==========  =======  ===========================

The model reads 0.001 to 0.002 dB below ngspice because tuning stops within 4 Hz of
8 kHz and the ripple's minimum lies at the band edge. The review's 0.205 dB
for C2 x 1.15 is not reproduced by the model or by ngspice, and its test is
kept as a listed miss (strict xfail). The review's 0.29 dB for a DC gain of
150 lies within the test's 0.02 dB.

Sensitivity study
-----------------

`docladder proto --family cheby --order 5 --ripple 0.1 --fc 8k --study`
prints the figures below in 22 s on one core. Each ripple is taken after
tuning to within 0.01 Hz. The pole ratios are f1 over the fastest
integrator's unity-gain frequency, 6975.9 Hz.

==============================================  ==========
figure                                          value
==============================================  ==========
nominal ripple                                  0.1000 dB
rise for +1 % on I1, I2, I3 (I4, I5 as I2, I1)  0.0061, 0.0029, 0.0130 dB
rise for -1 % on I1, I2, I3                     0.0061, 0.0018, 0.0101 dB
DC gain for the 0.06 dB systematic budget       474
DC gain for half of it                          962
f1/f0 for the 0.06 dB budget                    859
f1/f0 for half of it                            1698
rise with both half-budget figures together     -0.0011 dB
lead time constant for the 0.06 dB budget       23.3 ns
rise for a lag of 0.1 degree                    0.091 dB
rise at the paper's DC gain of 1000             0.029 dB
rise at the design review's DC gain of 2000     0.0145 dB
rise at the paper's f1/f0 of 50                 1.24 dB
==============================================  ==========

The cells must therefore hold a DC gain of about 1000 and f1/f0 of about
1700, or an excess phase of about 0.034 degrees at the fastest integrator,
for the systematic ripple to stay within 0.06 dB. A finite DC gain is a
phase lead and a second pole a lag, so the two partly cancel. With both at
their half-budget figures the ripple does not rise at all. The paper's DC
gain of about 1000 (section VI) agrees with this. Its f1/f0 of 50 does not,
because 50 is a lag of 1.15 degrees, not 0.1 degree, and raises the ripple
by 1.24 dB. Its statement that 0.1 degree of lag causes about 0.1 dB of
peaking agrees with the 0.091 dB found here.

The paper's spread figures (sections II and V) were computed on the untuned
response, as deviations from nominal over 10 Hz to 8 kHz.

=====================================  ===========  ==========
case                                   paper        here
=====================================  ===========  ==========
worst of 32 combinations of +-2 %      below 0.1    0.184 dB
sigma 0.79 %, 1000 samples, seed 1     below 0.05   max 0.143, 99th percentile 0.081, median 0.020 dB
=====================================  ===========  ==========

Both of the paper's figures are lower than this model gives. Neither is used
as a pass mark.

Listed misses
-------------

=================================================  ============================================
test                                               reason
=================================================  ============================================
test_c2_times_1p15_reads_about_0p205_db_after_...  the review's figure is not reproduced; the
                                                   model and ngspice give 0.236 and 0.238 dB
=================================================  ============================================
