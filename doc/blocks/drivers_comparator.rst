Switch drivers, clock buffer and comparator
===========================================

These four leaf cells sit between the logic and the current sources. The
drivers (``swdrv``) steer each cell's tail current to ``outp`` or ``outn``,
the clock buffer (``clkbuf``) brings ``clk`` up to the 3.3 V domain for the
drivers and the latch, and the preamplifier (``preamp``) and StrongARM latch
(``latch``) form the comparator that calibration reads.

Switch driver
-------------

A driver is a falling-edge flip-flop followed by an output stage on
``vdrv``. Its data ``d`` and the complement ``db`` arrive at ``vdig``
levels from two kit inverters (``sg13g2_inv_1``) at the top level, and
``ck`` and ``ckb`` come from the clock buffer, so every device in the cell is
sg13_hv. The master is a cross-coupled level shifter whose pull-downs share
a foot switched by ``ck``, so it follows ``d`` while ``ck`` is high and holds
once it falls. The slave has the same form with its foot on ``ckb``, so it
takes the master's state on the falling edge and holds it through the high
phase. Two inverters on ``vdrv`` drive the switch gates.

The switches move only on the falling edge, so the logic has half a period
of setup and of hold around it whatever the clock tree's delay.

Both stages are static. Each has a cross-coupled NMOS pair beside its
cross-coupled PMOS, so its low side is held at ``vss`` while the foot is
off. In the slave the NMOS keeper of the side being pulled down has the
other, low, side on its gate, so it is off and never fights the write. The
master's keepers sit on their own foot, switched by ``ckb``, so they hold
only while the master holds. With them on ``vss``, ``d`` at 1.08 V pulled the
master's high side only to about 1.6 V at slow, where the keeper on the other
side was still on, and the master never flipped. In the first cut the low
side of the slave floated through every high phase of ``ck``. The clock edges
moved it between -0.18 V and 0 V through the foot and the pull-down that was
on, and the output inverter passed about 9 mV of it to the on-switch gate.
The tail node under that switch pushed the charge into the output, so a held
full-scale code moved by 0.35 to 0.55 LSB at every edge.

The master write is ratioed. A pull-down with only ``vdig`` on its gate must
overcome the PMOS keeper of the same node, which has the full ``vdd`` on its
gate. The write is weakest with slow NMOS at the highest ``vdd`` and -40 C.
With 1u pull-downs against 0.3u/1u keepers the drivers of b1 and b3 stayed
unwritten at ss, 3.6 V, 1.08 V and -40 C at one seed, and without mismatch
the master stopped writing between 1.04 and 1.06 V. The pull-downs are now
3u/0.45u on a 4u foot, and the keepers 0.3u/2u. At 1.0 V, ss and sf,
3.6 V and -40 C, a pull-down carries four to five times the keeper's
current, and its threshold spread is about 6 mV sigma against 10 mV before.
The weaker keeper slows the rise of the master's high node to about 1.5 ns
at tt, which the master has half a period for.

A master flip under a held slave turns one slave pull-down off, and its
channel charge lands on the slave's low node. With 3u master pull-downs the
flip is fast, and 1u slave pull-downs put 18 mV on that node, which moved the
on-switch gate by 0.4 mV and the output by 0.02 LSB at the rising edge that
brings a new code. The slave pull-downs are 0.6u, which brings that to
10 mV, and their full ``vdd`` drive still flips the slave quickly (clock to
output 1.08 ns at tt against 1.05 ns with 1u).

The slave keepers are 2u wide. They hold the low node within about 20 mV
when the foot's gate falls, and a clock edge then moves an on-switch gate by
less than 1 mV. They slow the rise of the high node, which only turns the
outgoing switch off later. The master keepers are minimum size, because the
master's nodes drive only the slave's pull-downs.

The gates cross high by construction. In the slave the node that falls is
pulled down first and the other rises only after it, through the
cross-coupled PMOS. The falling node drives the gate that turns on, so that
gate rises before the other falls. The output inverters have a strong PMOS
and a minimum NMOS to widen the overlap.

Each driver has 21 sg13_hv transistors, and the two kit inverters in front
of it have 4. The first cut had 25 in the cell, including its own ``vdig``
inverter and a local inverse of ``ck``, behind a 4-device kit buffer. The
whole-circuit run then holds 806 MOS devices against 910, and a dac run
without mismatch took 3454 s of one thread at tt (3659 s with the first
driver) and 3429 s at slow.

The whole-circuit testbench at tt without mismatch (``signoff sim
signoff/azocaldac.toml dac --corner tt --samples 0``) compares the first
driver with the repaired one, the replica rail and the new preamp pair
included in the second run. Both are schematic runs with the drawn and
extracted array.

====================  ============  ========
figure                first driver  repaired
====================  ============  ========
INL (LSB)             0.00456       0.00453
DNL (LSB)             0.00560       0.00540
SFDR (dB)             56.67         56.80
settling (ns)         8.198         8.176
feedthrough (LSB)     0.0357        0.0237
power (mW)            4.372         4.518
full scale (uA)       1020.21       1020.20
====================  ============  ========

INL, DNL, SFDR and settling move by less than 0.001 LSB, 0.13 dB and
0.03 ns. The power rises by 0.15 mW. The shared inverse clock's spine
(150 fF) and the wider master feet add about 0.3 pF switched at 50 MHz. A 2u
foot would save about a third of that increase for about 10 mV of write
margin, which has not been run.

The switch pair is sized by the parameter ``wsw`` at about 16 uA/um, which
keeps the tail node near 1.1 V at slow with the gate at 2.3 V and every on
switch saturated at an output of 1.81 V.

=========================  ==========  ======
current                    drivers     wsw
=========================  ==========  ======
64 uA                      u0 to u14   4u
32 uA                      b3, c6      2u
16 uA                      b2, c5      1u
8 uA                       b1, c4      0.6u
4 uA and below             b0, sp,     0.3u
                           c0 to c3
=========================  ==========  ======

Clock buffer
------------

``clk`` passes through a thin-oxide inverter and a cross-coupled level
shifter (nodes ``x`` and ``y``). An inverter after ``y`` gives ``yb``, which
drives ``ck`` through one large inverter and ``ckb`` through two. The
falling edge of ``ck``, which the drivers use, takes the fast path through
the shifter's pull-down, and ``ckb`` rises one stage later, so the masters
are shut before the slaves open. At the rising edge the ``ck`` stage has a
weak PMOS and the ``ckb`` path a strong NMOS, so ``ckb`` has fallen before
``ck`` rises. Master and slave are then never open together while new data
arrives, which is what a local inverse of ``ck`` in each driver could not
give. The write testbench measures that overlap (``rising_overlap_ns``), and
it is zero at tt, slow and both write corners.

The shifter is ratioed like the driver masters, and it was the first writer
to fail as ``vdig`` fell. With 0.5u/0.6u keepers ``ck`` stopped at ss and sf,
3.6 V, -40 C with ``vdig`` at 0.94 V, which left every driver unwritten. The
keepers are now 0.3u/2u, so each 3u pull-down carries three times the
keeper's current there. The weaker keeper only slows the rise of ``y``,
which opens the masters later in a half period they do not need whole.

Each of ``ck`` and ``ckb`` carries 150 fF for its spine past the drivers, so
the top level should not add another estimate for those nets. Skew along the
spines is set by their RC alone and has not been simulated.

Preamplifier
------------

An NMOS pair (28u/0.65u each) with 56 kOhm rppd loads and a 32 uA tail of
eight array unit sources on ``vbn``. A switch under the pair, driven from
``en`` through its own level shifter, takes the tail current to zero when
``en`` is low. At the calibration common mode (2.4 to 3.1 V) the pair works
in moderate inversion, and the 0.9 V load drop keeps it saturated at fast
while giving a gain above 12 at typical.

The kit draws two mismatch terms that matter for the pair. The threshold
term scales with the gate area (7 mV over the square root of W L in um² for
one device) and gives 2.3 mV sigma for the pair at 18 um². The length term
does not scale with area, because every device draws its length with 3 nm
sigma. Near the HV device's minimum length the drain current depends
steeply on L, and the offset this causes grows with Id/gm, so it is largest
at fast. The first pair (32u/0.5u) took 2.4 mV from the threshold term and
up to 3.0 mV from the length term, which put the offset sigma at fast at
4.0 mV over 640 copies, against a budget of 4 mV. At 0.65u the length term
falls to about a third. We took the width down to 28u to keep the gate load
with ``en`` low below 30 fF, and the gain at fast stays above 10.

We separated the terms with the model testbench's offset deck (32 copies, the
rms offset about zero) on a copy of the cell in which the other terms were
set to zero. These are samples 1 and 2 of each corner, and the loads count
with all their terms.

=============================  =============  =============  =============
offset sigma (mV)              slow           tt             fast
=============================  =============  =============  =============
32u/0.5u, threshold term       2.31, 2.43     2.31, 2.43     2.31, 2.43
32u/0.5u, length term          1.64, 1.72     2.30, 2.41     2.86, 3.00
28u/0.65u, threshold term                                    2.17, 2.28
28u/0.65u, length term         0.44, 0.46     0.69, 0.72     0.90, 0.94
loads, 0.5u/108u rppd                                        0.26, 0.22
=============================  =============  =============  =============

The mobility term gives 0.1 mV and the width term 5 uV. The tail, its
switch and the level shifter carry no offset, because they are common to
both sides. Over 20 samples of 32 copies each the offset sigma is 2.45,
2.53 and 2.61 mV at slow, tt and fast with the 28u/0.65u pair, and was
3.14, 3.59 and 4.03 mV with the 32u/0.5u pair.

Latch
-----

A StrongARM latch with reset on all four inner nodes evaluates while its
gated clock ``ckl`` is high. ``ckl`` is ``ck`` and ``en`` (the logic's
``cmp_en``, at ``vdig`` levels) through a level shifter, a NAND and an
inverter inside the cell, so the latch stays in reset whenever calibration is
not running. Without the gate the latch kept clocking after calibration and
drove the disabled preamplifier's loads to 3.96 V and 2.74 V on every edge.
An enable that changes while ``ck`` is high gives one short evaluation,
whose decision is never read. Two inverters isolate its outputs from a NOR set-reset latch. We
added them because the set-reset latch loads the two outputs differently
depending on its state, which gave about 3.7 mV of input-referred
hysteresis without them. A thick-oxide inverter on ``vdig`` gives ``q`` at
logic levels. ``q`` is 1 when ``inp`` was above ``inn`` at the rising edge,
and it holds until the next evaluation resolves.

The enable shifters of the preamplifier and the latch are ratioed like the
driver masters, without a foot. With 1u pull-downs against 0.3u/1u keepers
neither followed ``cmp_en`` at ss, 3.6 V, -40 C and ``vdig`` at 1.0 V, so
both now have 3u/0.45u pull-downs against 0.3u/2u keepers.

Decision margin
---------------

A calibration step takes two ``clk`` cycles. The logic launches the trial
CALDAC code at a rising edge (R1), the drivers switch on the next falling
edge, the latch evaluates on the rising edge after that (R2), and the logic
reads ``cmp`` at the third rising edge (R3). The output and the preamplifier
therefore settle for 10 ns less the switch delay before the latch samples
them, and the clock buffer adds its own delay to both ``ck`` edges. The
largest trial step inside a search is 16 codes (the second bit of the
6-bit search), so that step must leave well under a quarter of a code on
the preamplifier's output by the time ``ck`` rises.

``benches/trial.sp`` measures this on the analog top level without the
logic. All 27 drivers, the clock buffer, bias, array, CALDAC, loads,
preamplifier and latch run as in the whole-circuit testbench, from a supply
ramp, with ``cmp_en`` high and the data inputs in the calibration pattern
of cell 0. The CALDAC bits come from DC sources behind 1 kOhm, and an ideal
current source between ``outp`` and ``outn`` (0.5 uA per code) sets where
the input rests. The control block pauses the transient 0.2 ns after a
rising edge, changes the bits or the current with ``alter`` and resumes, so
the whole search runs in one transient after 2 us of start-up:

* ``threshold_code``, the current (in codes) at which the decision flips
  with the CALDAC at code 64, by bisection over ±20 codes to 1/100 code.
  Each point is held for four cycles, so the decision read comes after three
  evaluations of a settled input. The run fails if the bracket gives one
  decision.
* ``trial_wrong``, the wrong decisions of two trials. The step down starts
  at code 80 and rests 1/4 code below the threshold, and the step up starts
  at code 48 and rests 1/4 code above it. Each start code is held for four
  cycles and must be decided on its own side. ``cmp`` is read at R3 and
  must be a clean logic level (above 90% or below 10% of ``vdig``).
* ``residual_down_code``, ``residual_up_code`` and their worse,
  ``residual_code``, the smallest distance from the threshold at which the
  same trial still decides right, by five more bisection steps in each
  direction.
* ``kick_code``, the largest departure of the differential output from its
  level at R1 over the last cycle of a held start code, where the input is
  static and only the latch's evaluation and the drivers' clock move the
  output, in codes of 1 mV.

Code 64 is the first trial of every search, and the step up into it from
48 switches the three upper CALDAC bits at once, the largest carry that a
search makes. The step down from 80 switches one bit.

Its own row holds ``trial_wrong`` at zero at slow and at ``ss_hot_low_wcs``
(ss, 3.0 V, 105 C, wcs passives, ``vdig`` 1.08 V), the point of the box
where the drivers switch latest.

=====================  ======  ======  ======  ========  ========  ======
run                    seed    wrong   down    up        kick      CPU
                                       (code)  (code)    (code)    (s)
=====================  ======  ======  ======  ========  ========  ======
slow                   1       0       0.148   0.063     0.44      974
slow                   2       0       0.148   0.008     0.43      993
ss_hot_low_wcs         1       0       0.133   0.008     0.36      945
ss_hot_low_wcs         2       0       0.141   0.008     0.35      953
=====================  ======  ======  ======  ========  ========  ======

The figures come from ``signoff sim signoff/azocaldac.toml trial --corner
slow --samples 2`` and the same at ``--corner ss_hot_low_wcs``. The array,
CALDAC and loads are the drawn and extracted blocks, and the drivers, bias,
clock buffer, preamplifier and latch are schematics. Each run shared the 8
cores with six or seven other simulations, so its CPU time is an upper
bound. A residual of 0.008 code is the lower end of the search, so that
trial decides right at any residual it tried. The same deck at slow, seed 1,
with the largest time step halved to 0.1 ns gave the same threshold and
residuals and a kick of 0.44 code. The sign-off's own runs of the row in a
clean-clone CI gave the same figures at all four runs, in 1,064 to 1,148 s
each.

Every trial decided right with the input 1/4 code beyond the threshold, and
the worst trial still decides right at 0.15 code. The waveforms show where
the margin goes. The clock buffer delays both edges of ``ck``, so the latch
samples about 10 ns (slow) to 11 ns (``ss_hot_low_wcs``) after the output
has made half of its step, more than the 8 ns and 6 ns that the switch delay
alone leaves. At that moment the output is within 0.06 code of its final
level (0.11 code in one case), while the preamplifier's output still lags
by about 0.15 code of input in the step down, so the preamplifier's pole
sets the residual. In the step up, whose three bits switch together, the
preamplifier's output was within 0.07 code of its final level at the same
moment, and at ``ss_hot_low_wcs`` it had already passed it.

The latch's kick is a spike of 0.35 to 0.44 code, 0.2 to 0.3 ns after
``ck`` crosses half its swing, with the sign of the decision. The output is
back within 0.09 code 1 ns later and within 0.03 code 2 ns later, long
before the next evaluation. The drivers' falling clock edge in the same
cycle moves the output by 0.21 to 0.31 code.

Testbenches
-----------

``benches/comparator.sp`` runs the preamp and latch on the DAC outputs in the
calibration pattern. The bias, cell array, CALDAC array and loads are the
project's cells, and each tail reaches its output through a kit switch held
on from ``vdrv``. Eight unary cells are on ``outp`` and seven with the
binary segment and spare on ``outn``, so each side carries 128 units. A
differential current at the outputs is the test input. The bench prints:

* ``gain`` and ``preamp_offset_mv`` from a DC sweep of that current,
* ``offset_mv``, the offset of preamp and latch together, by bisection
  with one clocked evaluation a step,
* ``decision_ns``, from the evaluating ``ck`` edge to ``q`` at 90% (or 10%)
  of ``vdig`` with 0.25 mV about that offset, worst of both directions,
* ``noise_uv``, the output noise from .noise over 100 kHz to 10 GHz
  divided by the gain. It includes the array and loads. It is an estimate,
  because ngspice has no periodic noise analysis and the latch is not
  included.

``benches/swdrv.sp`` runs one unary driver behind its two kit inverters with
the clock buffer and the 26 other drivers on ``ck`` and ``ckb`` from a supply
ramp. It prints the delay from the
falling ``clk`` edge to the crossing of the two switch gates, the gate
voltage at the crossing, the sag of the tail node during the hand-over, the
driver's supply current with ``d`` toggling every cycle, and the ``ck`` and
``d`` input capacitances. It is not in the sign-off configuration.

``benches/write.sp`` runs the whole analog top level without the logic, so
all 27 drivers sit on the clock buffer behind their kit inverters. After a
supply ramp and 100 ns for ``vdrv`` to settle, every data input and
``cmp_en`` goes 0, 1, 0, and then the even ones 1, 0, 1 and the odd ones 0,
1, 0, each launched 0.2 ns after a rising ``clk`` edge from a source through
1 kOhm. Every latch is then written both ways, next to neighbours that
change and that do not. ``benches/write_post.py`` prints:

* ``unwritten``, the drivers and enable shifters whose gate (or shifter
  output) difference had the wrong sign 9 ns after any falling edge, and
  their names,
* ``raced``, the drivers whose gates already showed the new data 1 ns
  before the falling edge that should take it,
* ``gate_margin_v`` and ``enable_margin_v``, the smallest signed difference
  over those looks,
* ``switch_delay_ns``, the longest time from a falling ``clk`` edge to the
  crossing of a driver's gates,
* ``rising_overlap_ns``, how long ``ckb`` stays high after ``ck`` rises.

Its own row holds ``unwritten`` at zero over 20 samples at ``write_ss`` and
``write_sf`` (ss and sf, 3.6 V, -40 C, wcs passives) with ``vdig`` at 1.0 V.
``make write-vdig`` searches for the lowest ``vdig`` at which every latch
still writes there, and ``make box`` runs the switch and write testbenches at
every extreme of the specification's box, two samples each, into
``build/box/summary.md``.

``benches/step.sp`` runs the whole analog top level without the logic. After
a supply ramp every data input steps from code 0 to 255 and back, each code
held for eight clock periods, with the comparator disabled and the CALDAC at
its zero code. The inputs come from sources through 1 kOhm and change 0.2 ns
after a rising ``clk`` edge, so the drivers take them on the falling edge.
``benches/step_post.py`` times each step from the falling ``clk`` edge at
the pin that switches the drivers, and takes the settled level of a held
code as its mean over the last 10 ns of the hold. It prints:

* ``settle_up_ns`` and ``settle_down_ns``, from the moment the differential
  output leaves the 0.5 LSB band around its old level to the last moment it
  is outside the band around the new one, searched up to the end of the
  held code, so a clock kick late in the hold counts,
* ``settle_clock_ns``, the clock-to-output delay plus the settling, worse of
  the two steps,
* ``vdrv_droop_mv``, the largest fall of ``vdrv`` after either step below its
  level before it,
* ``feedthrough_up_lsb`` and ``feedthrough_down_lsb``, the largest distance
  of a held code from its settled level, from one clock period after the
  step to the end of the hold, and ``feedthrough_lsb``, the worse of the
  two,
* the kick of ``vbn``, ``vbc``, ``vdrv`` and the follower's gate at each
  step, and what is left of it one clock period after the step.

The LSB is the difference of the settled levels over 255. The
largest time step is 0.2 ns. With 2 ns, Gear rang on the settling tail and
showed 2.6 LSB of overshoot that is not there, and the settling time read
10.4 ns instead of 8.2 ns at tt.

Results
-------

All figures are from the schematics with estimated wire loads, with the
project's bias, cell array, CALDAC array and loads. The write figures are
from ``signoff sim`` at mismatch samples 1 and 2.

===========================  =========  =========  =========  =========
write (samples 1, 2)         slow       slow       write_ss   write_sf
===========================  =========  =========  =========  =========
vdig (V)                     1.08       0.94       0.94       0.94
unwritten                    0, 0       0, 0       0, 0       0, 0
raced                        0, 0       0, 0       0, 0       0, 0
switch_delay_ns              1.52       2.03       2.06       1.65
rising_overlap_ns            0          0          0          0
cpu_s                        44 to 47   50         47 to 53   37 to 47
===========================  =========  =========  =========  =========

The first driver left all 29 latches unwritten at ``write_sf`` with ``vdig``
at 1.0 V. At tt without mismatch the repaired driver gives a settling time
of 8.05 and 8.13 ns, 1.08 ns from clock to output, 6.8 mV of ``vdrv`` droop
and 0.047 LSB of feedthrough on the step testbench. Most of that feedthrough
is the output still drifting by up to 0.045 LSB as the bias settles after
start-up, and the master flip at the rising edge that brings the next code
adds about 0.02 LSB.

The tables below are from the first driver. The comparator figures and step
figures are from ``signoff sim`` at mismatch samples 1 and 2. The driver
figures are from ``benches/swdrv.sp`` without mismatch.

===========================  =============  =============  =============
step (samples 1, 2)          tt             slow           fast
===========================  =============  =============  =============
settle_up_ns                 8.17, 8.13     8.98, 8.95     7.44, 7.41
settle_down_ns               8.18, 8.19     8.98, 8.99     7.44, 7.46
clock_to_output_ns           1.07, 1.06     1.41, 1.41     0.93, 0.92
vdrv_droop_mv                6.76, 6.78     5.19, 5.19     9.26, 9.24
feedthrough_lsb              0.034, 0.034   0.026, 0.031   0.040, 0.040
===========================  =============  =============  =============

In the first cut the same testbench at tt, without mismatch, gave 51 mV of
droop, 0.55 LSB of feedthrough and a settling time of 150 ns, because a
kick late in the code 255 hold left the band. The step testbench takes
about 380 s of one thread.

===========================  =============  =============  =============
comparator                   tt             slow           fast
===========================  =============  =============  =============
offset_mv (samples 1, 2)     0.64, 0.99     0.58, 1.25     0.61, 0.62
preamp_offset_mv             0.84, 1.56     0.70, 1.61     0.95, 1.51
gain                         12.2           14.1           10.1, 10.2
decision_ns                  1.26           2.05           1.03
noise_uv (estimate)          172            148            201
===========================  =============  =============  =============

With the 32u/0.5u pair the same runs gave offsets of 1.51 and 0.73 mV at tt,
1.23 and 1.09 mV at slow and 1.66 and 0.30 mV at fast, and a noise of 167,
145 and 193 uV. The longer pair has a lower W/L, so its gain is up to 1%
lower and its input-referred noise 2 to 4% higher. The decision time did
not move.

The clock gate adds about 0.15 ns to the decision time (1.92 ns at slow
without it). At -40 C the Sparse solver spent most of each step pivoting, so
the testbench changes to KLU after its .noise analysis.

===========================  =============  =============  =============
driver (u0, wsw = 4u)        tt             slow           fast
===========================  =============  =============  =============
clk fall to gate crossing    1.30 ns        1.72 ns        1.16 ns
gate voltage at crossing     2.58 V         2.16 V         3.02 V
vdrv                         2.62 V         2.22 V         3.03 V
tail sag at hand-over        -44 mV         -38 mV         -53 mV
vdd current, d toggling      7.1 uA         7.7 uA         7.8 uA
vdrv current                 1.2 uA         1.0 uA         1.5 uA
vdig current                 0.10 uA        0.09 uA        0.14 uA
ck input capacitance         5.6 fF         5.3 fF         6.0 fF
d input capacitance          4.3 fF         3.3 fF         4.6 fF
===========================  =============  =============  =============

The testbench ramps the supplies in 2 ns, so the 67 pF on ``vdrv`` is still
charging at 30 ns and the rail sits about 0.1 V below its idle level, which
makes the delays a little pessimistic. The keepers add about 0.15 ns to the
delay and 2 uA to the ``vdd`` current of a toggling driver (1.17 ns and
5.2 uA at tt before). A negative sag means that the tail rose while both
switches conducted, so the current was never interrupted.

The preamp draws 33 uA from ``vdd`` at typical and 0.3 pA of tail current
with ``en`` low. With ``en`` low, which is what the outputs see in operation,
an AC current into one input with the other held gives 28.8 fF at 10 MHz at
every corner (29.1 fF with the 32u/0.5u pair, measured the same way). During calibration
the Miller capacitance of the pair raises it to about 200 fF a side for a
differential signal, which lengthens the output time constant by about 15%.
The rppd loads make thermal noise in .noise (30.2 nV/rtHz for 55 kOhm, as
4kTR gives).

The planted fault ``tests/faults/preamp_half_width.patch`` halves the width
of one input device (14u/0.65u). With it the offset row reads 33.2 and
33.0 mV at tt (samples 1 and 2) and fails. At slow the offset reads 30.4 and
30.6 mV while the decision run finds no edge, and at fast the preamp offset
of 46 mV lies outside the bracket, so both corners give no value. With the
32u/0.5u pair the row read 25.5 and 31.9 mV at tt.
