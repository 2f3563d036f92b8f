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
``vdrv``. The data input ``d`` is at ``vdig`` levels. A small inverter on
``vdig`` (the only thin-oxide devices in the cell) gives its complement, and
the two drive the pull-downs of the master stage. The master is a
cross-coupled level shifter whose pull-downs share a foot switched by ``ck``,
so it follows ``d`` while ``ck`` is high and holds once it falls. The slave
has the same form with its foot on the local inverse of ``ck``, so it takes
the master's state on the falling edge and holds it through the high phase.
Two inverters on ``vdrv`` drive the switch gates.

The switches move only on the falling edge, so the logic has half a period
of setup and of hold around it whatever the clock tree's delay.

The gates cross high by construction. In the slave the node that falls is
pulled down first and the other rises only after it, through the
cross-coupled PMOS. The falling node drives the gate that turns on, so that
gate rises before the other falls. The output inverters have a strong PMOS
and a minimum NMOS to widen the overlap.

Each driver has 20 transistors: 2 on ``vdig`` and 18 sg13_hv.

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
shifter, then two inverters that drive the single ``ck`` net. The falling
edge of ``ck``, which the drivers use, takes the fast path through the
shifter's pull-down. The cell carries 150 fF for the clock spine past the 27
drivers and the latch, so the top level should not add another estimate for
that net. A single final stage on one net is a first cut. Skew along the
spine is then set by its RC alone and has not been simulated.

Preamplifier
------------

An NMOS pair (32u/0.5u each) with 56 kOhm rppd loads and a 32 uA tail of
eight array unit sources on ``vbn``. A switch under the pair, driven from
``en`` through its own level shifter, takes the tail current to zero when
``en`` is low. At the calibration common mode (2.4 to 3.1 V) the pair works
in moderate inversion, and the 0.9 V load drop keeps it saturated at fast
while giving a gain above 12 at typical. The pair area sets the offset at
about 2.5 mV sigma from the kit's mismatch data.

Latch
-----

A StrongARM latch with reset on all four inner nodes evaluates while ``ck``
is high. Two inverters isolate its outputs from a NOR set-reset latch. We
added them because the set-reset latch loads the two outputs differently
depending on its state, which gave about 3.7 mV of input-referred
hysteresis without them. A thick-oxide inverter on ``vdig`` gives ``q`` at
logic levels. ``q`` is 1 when ``inp`` was above ``inn`` at the rising edge,
and it holds until the next evaluation resolves.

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

``benches/swdrv.sp`` runs one unary driver with the clock buffer and the 26
other drivers on ``ck`` from a supply ramp. It prints the delay from the
falling ``clk`` edge to the crossing of the two switch gates, the gate
voltage at the crossing, the sag of the tail node during the hand-over, the
driver's supply current with ``d`` toggling every cycle, and the ``ck`` and
``d`` input capacitances. It is not in the sign-off configuration.

Results
-------

All figures are from the schematics with estimated wire loads, with the
project's bias, cell array, CALDAC array and loads. The comparator figures
are from ``signoff sim`` at mismatch samples 1 and 2. The driver figures are
from ``benches/swdrv.sp`` without mismatch.

===========================  =============  =============  =============
comparator                   tt             slow           fast
===========================  =============  =============  =============
offset_mv (samples 1, 2)     0.51, 6.17     1.07, 5.17     0.35, 7.25
preamp_offset_mv             -0.12, 4.77    0.78, 4.23     -0.85, 5.23
gain                         12.3           14.2           10.3
decision_ns                  1.10           1.92           0.87
noise_uv (estimate)          166            145            193
===========================  =============  =============  =============

At -40 C the Sparse solver spent most of each step pivoting, and the first
slow run was stopped after 12 minutes in its first transient. The testbench
now changes to KLU after its .noise analysis, and the slow column comes from
that version. The tt and fast columns were taken before the bias and array
changes recorded in the current-path note.

===========================  =============  =============  =============
driver (u0, wsw = 4u)        tt             slow           fast
===========================  =============  =============  =============
clk fall to gate crossing    1.17 ns        1.57 ns        1.03 ns
gate voltage at crossing     2.38 V         1.48 V         2.84 V
vdrv                         2.61 V         2.01 V         3.03 V
tail sag at hand-over        -46 mV         -38 mV         -55 mV
vdd current, d toggling      5.2 uA         \-             5.5 uA
vdrv current                 1.2 uA         \-             1.4 uA
vdig current                 0.10 uA        \-             0.14 uA
ck input capacitance         5.6 fF         \-             5.9 fF
d input capacitance          4.3 fF         3.3 fF         4.6 fF
===========================  =============  =============  =============

The slow driver run used a simpler stand-in for the array and bias (their
-40 C runtime again), with ``vdrv`` at 2.0 V instead of about 2.3 V, so its
delay is pessimistic. A negative sag means that the tail rose while both
switches conducted, so the current was never interrupted.

The preamp draws 33 uA from ``vdd`` at typical and 0.3 pA of tail current
with ``en`` low. Its input capacitance at 10 MHz is 25 fF a side with
``en`` low, which is what the outputs see in operation. During calibration
the Miller capacitance of the pair raises it to about 200 fF a side for a
differential signal, which lengthens the output time constant by about 15%.
The rppd loads make thermal noise in .noise (30.2 nV/rtHz for 55 kOhm, as
4kTR gives).

The planted fault ``tests/faults/preamp_half_width.patch`` halves the width
of one input device. With it the offset row reads 25.5 and 31.9 mV at tt
(samples 1 and 2) and fails.
