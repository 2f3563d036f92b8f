Model testbench
===============

The ``model`` testbench (``benches/model.py``) is a command bench. At each
corner and mismatch sample that signoff gives it, it runs four short decks
through signoff's model header and cell netlist, one after another on one
thread. From their logs it writes the model's parameter file
(``model_parameters.json`` in the run folder), runs the model of
``azocaldac/model.py`` over 1,000 mismatch samples, and prints the figures.
The drawn array is simulated as signoff gives it, extracted and merged. The
bias, CALDAC array, loads, preamp and latch are schematics. No deck names a
device of the array, because the extraction renumbers them. Cell currents
are read in the testbench's own zero-volt sources at the tails.

Each deck includes the generated HV bulk lines like every other testbench,
so every figure below is simulated with the HV bulk networks off. Those lines
name the devices of the extracted array, so the testbench stops with an
ngspice error under ``--schematic``.

ngspice writes each deck's log itself (``-o``), so every warning stands where
it happened. The testbench judges a deck by what its figures rest on:

* ngspice exits cleanly and reports no error, no missing vector and no
  analysis that stopped,
* every analysis ends with the rows that the deck asks for, in order, and
  none runs after the control block,
* the control block runs to its end,
* every value read is a finite number.

==================  =================================================
deck                analyses and their rows
==================  =================================================
``model_midscale``  one operating point
``model_rout``      two operating points
``model_offset``    a DC sweep of 81 points
``model_noise``     .noise (101 points and the integrated total), one AC point
==================  =================================================

A convergence note does not void a run, because the analysis that follows it
is judged by its rows and values. Such notes are counted instead, and
``stepped_decks`` gives the number of decks in which an operating point
needed gmin or source stepping.

The model draws its samples from one generator seeded with signoff's seed,
so every mismatch sample of signoff repeats exactly, and a seed draws the
same normalised values at every corner. The testbench needs a mismatch run
(two or more samples). Without a seed the decks would show no spread, so it
stops.

Parameters
----------

The output level at which the currents are taken, ``reference_v``, is
vdd - 0.54 V, the mid-scale level with 0.54 mA in a 1 kOhm load. At slow the
true mid-scale level lies about 50 mV lower because the loads read
1.09 kOhm, which moves a unit current by about 0.1 nA.

==================  ======================  ================================================
parameter           deck                    how
==================  ======================  ================================================
reference_v, vdd_v  ``model_midscale.sp``   the held output and the supply
unit_ua,            ``model_midscale.sp``   eight copies of the drawn array on one bias
unit_sigma                                  cell, every tail into the held output through a
                                            kit switch held on from ``vdrv``, sized as in
                                            the drivers. The unit current is the total over
                                            the units. A cell of n units gives the sample
                                            (I / (n unit) - 1) sqrt(n), 160 in all
caldac_ua,          ``model_midscale.sp``   twelve copies of the CALDAC array in the same
caldac_sigma                                way. Each bit is the mean over the copies. Bit k
                                            gives the samples (I / mean - 1) sqrt(2^k), 84
                                            in all less the seven means
load_ohm,           ``model_midscale.sp``   twenty rload pairs, each load sinking 0.54 mA,
load_sigma                                  R = (vdd - V) / 0.54 mA, 40 loads
unit_rout_mohm      ``model_rout.sp``       one drawn array on the bias cell, tails at
                                            1.3 V, ``tu0`` from 1.1 V to 1.15 V, as in the
                                            array testbench. A unit has 16 times the cell's
                                            resistance
offset_sigma_mv     ``model_offset.sp``     32 enabled preamps on ``vbn`` of the bias cell,
                                            both inputs at vdd - 0.54 V, the differential
                                            input swept from -40 mV to 40 mV. The input at
                                            which an output crosses zero is that copy's
                                            input-referred offset, so the gain is already
                                            divided out. Sigma is the rms about zero. Each
                                            copy starts from a nodeset with its enable
                                            shifter set and its tail 1 V below the inputs
noise_uv            ``model_noise.sp``      as the comparator testbench does it: the drawn
                                            array, CALDAC and loads in the calibration
                                            pattern, preamp and latch held in reset,
                                            .noise of the preamp output from 100 kHz to
                                            10 GHz divided by the preamp gain at 100 kHz.
                                            It is an estimate, because ngspice has no
                                            periodic noise analysis
==================  ======================  ================================================

The loads share the mid-scale deck because a deck of rppd alone has no HV
device for the build's bulk lines.

The latch's offset is left out. By the kit's mismatch coefficients it is
roughly 10 mV sigma at the latch inputs, which is below 1 mV at the preamp
input with a gain of 10 to 14, and adds under 3% to the offset sigma in
quadrature.

The unit output resistance is taken at the tail, without the switch in front
of it, as the array's own row takes it. The model applies it to the output
voltage, where the saturated switch raises it further, so the model's
output-impedance error is an upper bound.

Figures
-------

=========================  ==========  ==================================================
figure                     from        meaning
=========================  ==========  ==================================================
rout_unit_mohm             deck        unit output resistance at the lowest output
unit_ua, unit_sigma_pct    deck        mean unit current and sigma(I)/I of one unit
caldac_lsb_ua              deck        sum of the seven bits over 127
caldac_sigma_pct           deck        sigma(I)/I of one 0.5 uA CALDAC unit
load_ohm, load_sigma_pct   deck        mean load and sigma(R)/R of one load
offset_sigma_mv            deck        preamp input offset sigma
preamp_gain, noise_gain    deck        preamp gain from the offset sweep and at 100 kHz
noise_uv                   deck        comparator input-referred rms noise
inl_before_worst_lsb       model       largest INL before trim, worst of 1,000 samples
inl_before_p999_lsb        model       same, 99.9th percentile
inl_worst_lsb              model       largest INL after calibration, worst of 1,000
inl_p999_lsb               model       same, 99.9th percentile
cal_err_samples            model       samples of the 1,000 that set cal_err
sfdr_fs3_db                model       SFDR near fs/3 after calibration, worst of 1,000
sfdr_fs3_median_db         model       same, median
stepped_decks              deck        decks that needed gmin or source stepping
cpu_s                      both        CPU time of the decks and the model
=========================  ==========  ==================================================

The testbench also prints how many samples each spread rests on and its seed.

Results
-------

The figures are from ``signoff sim`` runs of the testbench at each corner at
mismatch samples 1 and 2, with the drawn array.

=========================  =============  =============  =============
figure (samples 1, 2)      tt             slow           fast
=========================  =============  =============  =============
rout_unit_mohm             470, 461       428, 419       507, 498
unit_ua                    3.964, 3.979   3.974, 3.991   3.961, 3.976
unit_sigma_pct             1.62, 1.92     1.76, 2.08     1.45, 1.72
caldac_lsb_ua              0.496, 0.498   0.475, 0.477   0.514, 0.516
caldac_sigma_pct           1.55, 1.37     1.71, 1.51     1.36, 1.21
load_ohm                   1002, 1002     1091, 1091     916, 916
load_sigma_pct             0.30, 0.34     0.30, 0.34     0.30, 0.34
offset_sigma_mv            2.39, 2.48     2.32, 2.33     2.48, 2.62
preamp_gain                12.2, 12.2     14.0, 14.1     10.2, 10.2
noise_uv (estimate)        172, 172       149, 148       201, 201
inl_before_worst_lsb       0.51, 0.61     0.56, 0.66     0.46, 0.55
inl_before_p999_lsb        0.51, 0.55     0.55, 0.59     0.45, 0.49
inl_worst_lsb              0.42, 0.46     0.45, 0.40     0.50, 0.56
inl_p999_lsb               0.42, 0.45     0.41, 0.39     0.48, 0.48
cal_err_samples            0, 0           0, 0           0, 0
sfdr_fs3_db                56.7, 56.1     57.6, 58.2     56.0, 55.5
sfdr_fs3_median_db         68.0, 67.6     68.1, 68.1     67.3, 66.8
stepped_decks              0, 0           0, 0           0, 0
cpu_s                      12.4, 10.0     12.6, 12.2     13.2, 12.7
=========================  =============  =============  =============

One run takes 11 to 17 s of one thread. The four decks take about 10 s and
the model about 2 s.

We read the block figures as follows:

* The unit spread is 1.5 to 2.1% against the 3% budget. A sample of 160
  cells puts about 6% of uncertainty on each figure.
* The output resistance stays above 400 MOhm at slow.
* The CALDAC bits follow 0.5 x 2^k uA within 1.2% at tt, but sit 5% low at
  slow and 3% high at fast. Their sources are long devices (l = 8u) on the
  same ``vbn`` as the unit sources (l = 2.5u), so the ratio of the two
  currents moves over the corners. The calibration counts in CALDAC codes,
  so this scales the trim step and not its accuracy.
* A load has 0.30 to 0.34% sigma, so the pair has 0.42 to 0.48%, within the
  0.5% budget.
* The offset sigma rests on 32 copies (about 12% uncertainty) and lies
  between 2.3 and 2.6 mV, within the 4 mV budget at every corner. With the
  first preamp pair (32u/0.5u) it read 3.59 and 4.03 mV at tt, 3.04 and
  3.39 mV at slow and 4.12 and 4.62 mV at fast. The comparator notes give
  the cause. The 1,000 samples never reach the rail of a search.
* The noise agrees with the comparator testbench at every corner. It rose
  by 2 to 4% with the longer pair.

After calibration the worst INL of 1,000 samples lies between 0.40 and
0.56 LSB, and the 99.9th percentile between 0.39 and 0.48 LSB. This is only
a little better than before trim (0.45 to 0.59 LSB at the 99.9th percentile),
because with a unit spread near 2% the pre-trim error is already small, and
each search quantizes to one code (1/8 LSB),
which the running sum of the table accumulates over 15 cells. The comparator
noise adds to that walk. With the first preamp pair, setting the noise to
zero took the worst of the same 1,000 samples at tt sample 1 from 0.55 to
0.42 LSB. The ideal
8-bit quantizer gives 68.2 dB on this record, so the median SFDR lies at the
quantization floor, while the worst sample misses the 58 dB stretch aim by
0.4 to 2.5 dB everywhere but at slow sample 2 (58.2 dB).

Convergence over 20 samples
---------------------------

``make sweep-model`` runs the testbench at every corner over samples 1 to 20
and writes each run's verdict and figures to ``build/sweep-model.txt``. It
fails if a run fails or if the offset deck needed gmin or source stepping.

At seed 11 (samples 110001 and 110002) at slow, and at samples 7 and 14 of
20 at slow, the first point of the offset sweep met a singular matrix at
the gate of the follower sink in the bias cell, and gmin stepping then
found the operating point. Every slow run and every noise deck needed gmin
stepping, because the enable shifters of preamp and latch are latches that
Newton does not find set from zero. The testbench took the word "singular"
for a failure and voided the run. The log put the warning after the last
line of the control block, because ngspice's warnings were appended behind
its output, which made it look like an operating point that ran after the
deck. Nothing runs there. The decks now start the shifters set, and the
testbench judges the analyses rather than the words of the log.

=============================  =============  =============  =============
20 samples a corner            tt             slow           fast
=============================  =============  =============  =============
runs that gave every figure    20             20             20
offset deck without stepping   20             20             20
midscale deck with stepping    6              0              1
noise deck with stepping       6              2              0
offset_sigma_mv, rms of 20     2.53           2.45           2.61
offset_sigma_mv, largest       2.95           2.86           3.05
preamp_gain                    12.2 to 12.3   14.0 to 14.2   10.2 to 10.3
inl_worst_lsb, largest         0.55           0.53           0.64
=============================  =============  =============  =============

A nodeset on the preamp tail cleared two of three stepped noise decks that
we tried it on, and 300 DC iterations cleared one of three midscale decks, so
neither was kept and both decks still step at times. Their analyses end with
every row and finite values, so the figures stand.

Planted fault
-------------

The cascode fault ties the cascode gates of the array to ``vbn`` in the
layout script and the schematic. We applied it to a copy of the project,
rebuilt it with ``make -B build`` and ran the testbench at slow, samples 1
and 2:

=========================  ==============  ==============
figure (samples 1, 2)      clean           cascode fault
=========================  ==============  ==============
rout_unit_mohm             428, 419        18.4, 18.2
unit_ua                    3.97, 3.99      2.48, 2.49
inl_before_worst_lsb       0.56, 0.66      0.44, 0.48
inl_worst_lsb              0.47, 0.44      0.70, 0.71
inl_p999_lsb               0.46, 0.42      0.69, 0.65
sfdr_fs3_db                55.0, 57.8      52.3, 52.7
sfdr_fs3_median_db         68.1, 68.1      64.8, 65.1
=========================  ==============  ==============

The row ``model_rout`` fails, as the fault ``cascode_gate_on_source_gate_model``
requires. The fault also pushes the unit sources into triode, so a unit
carries 38% less current, one CALDAC code becomes 0.19 LSB instead of
0.12 LSB, and the trim gets coarser. That, and not the output resistance,
moves INL and SFDR. With the clean parameters of sample 1 and 18 MOhm, the
same 1,000 samples keep their median SFDR of 68.1 dB and their worst INL
moves by 0.03 LSB, because the differential output cancels the even-order
bow. A nominal array at 18 MOhm has an INL of 0.003 LSB.
