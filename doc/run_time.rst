Run time of the whole-circuit testbench
=======================================

The dac testbench simulates 16.62 us of the whole circuit with the logic in
co-simulation, once per corner and seed. It prints its analysis time
(``cpu_s``) and the MOS devices of the flattened netlist (``mos_count``, each
merged or m-multiplied device once), because the time of a run grows with
both.

Profile by phase
----------------

The dac deck of the signed-off design (910 MOS devices) ran at tt without
mismatch with a breakpoint at the end of each phase and the analysis time
printed there. ngspice's analysis time is the elapsed time of the run, which
is its CPU time only on an otherwise idle core. The machine ran seven other simulations at the same time.

================================  ==============  =========  ======
phase                             simulated (us)  analysis   share
================================  ==============  =========  ======
supply ramp                       0 to 1          19 s       0.5%
bias settling, no clock           1 to 2.5        21 s       0.6%
clock before reset                2.5 to 3        107 s      2.9%
calibration                       3 to 11.6       2,314 s    63.5%
staircase                         11.6 to 13.56   383 s      10.5%
tone, 132 samples                 13.56 to 16.2   626 s      17.2%
full-scale steps (0.2 ns steps)   16.2 to 16.62   174 s      4.8%
total                                             3,643 s
================================  ==============  =========  ======

Calibration and the tone are set by locked rows, and a staircase code cannot
be held for less than two cycles, so shorter records can save only a few
percent. A 4 us cut of the tt deck with the leaner drivers (806 devices) spent
236 of its 262 s of analysis in loading the matrix, that is in evaluating
the devices, and 12 s in factoring and solving it. It took 11,137 time points
(2,410 of them rejected) and 39,658 Newton iterations. The run time therefore
follows the number of devices times the number of iterations.

Attempts on the time points
---------------------------

The same 4 us cut of the tt deck (the final design, 811 devices, no
mismatch) ran four times side by side, on a machine that also ran the
sign-off, so only the counts and the ratios between them mean anything.

===============================  ==========  ==========  ========  ========
deck                             iterations  time        rejected  analysis
                                             points                time
===============================  ==========  ==========  ========  ========
as signed off (step 2 ns)        40,904      11,333      2,461     315 s
largest step 1 ns                43,201      12,747      2,401     339 s
print step 200 ps                40,900      11,331      2,461     308 s
itl4 = 25                        40,904      11,333      2,461     322 s
===============================  ==========  ==========  ========  ========

A shorter largest step only adds points. The rejected points do not come
from Newton running out of iterations, because a higher iteration limit
per time point leaves them unchanged, so they are rejected on the local
truncation error. Fewer of them would need a looser ``trtol``, ``reltol`` or
``abstol``, which could move an 8 mV LSB, so none was tried in the
testbenches.

Device count
------------

Of the 910 devices, 837 sat in the 27 switch drivers and their input
buffers. The inverse clock is now made once in the clock buffer, and the data
complement comes from the pair of kit inverters in front of each driver
instead of a kit buffer and an inverter in the driver. A driver has 21 HV
devices and its inverters 4, and the whole circuit 806 devices (811 with the
replica rail of the bias cell).

==============================  ======  =========  =========
run without mismatch            MOS     tt         slow
==============================  ======  =========  =========
signed-off design               910     3,659 s
leaner drivers                  806     3,454 s    3,429 s
this revision                   811     3,020 s
==============================  ======  =========  =========

Each was run on a machine running about eight other simulations for most of
its time, where a run takes longer than on a quiet one, so the figures
compare only roughly. The last row differs from the second by the repaired
clock shifter, the replica rail and the new preamp pair. The 45-minute aim at slow is not
reached, and it is listed in ``signoff/pending``.

Drawn blocks
------------

With the array's source mesh, the CALDAC sources and the output loads drawn,
the whole circuit has 813 MOS devices: the CALDAC's 360 extracted devices
are merged into 14 bit devices and two groups of shorted dummies, and the
loads add no MOS device. The sign-off's dac runs ran with at most eight
simulations on the 8 cores:

=================================  ======  ===============  ===============  ===============
revision                           MOS     tt               slow             fast
=================================  ======  ===============  ===============  ===============
before the drawn CALDAC            811     1,386-1,437 s    1,386-1,437 s    1,386-1,437 s
drawn array mesh, CALDAC, loads    813     1,859, 1,869 s   1,831, 1,806 s   1,846, 1,879 s
the same, rail decoupling 62 pF     813     1,655, 1,646 s   1,549, 1,603 s   1,653, 1,631 s
=================================  ======  ===============  ===============  ===============

The first row is the range of eight runs side by side on 8 cores at tt, slow and
fast, the others come from two sign-offs in clean clones, which differ only
by the rail's decoupling and vary by 10 to 15% between them.
The slow run is within the aim of 45 minutes of one thread. The first
sign-off on the drawn blocks took about 30% longer than the runs before,
with two more devices. The
extractions add 115 coupling capacitors for the CALDAC (1.08 pF on its
tails against 0.1 pF estimated) and 595 for the array (620 before the mesh),
and the loads' segments four resistors instead of two. Four 4 us cuts of
the tt deck at seed 1 ran side by side to trace them, with four step
testbench runs beside them (eight simulations on the 8 cores):

========================================  ========
deck (4 us of 16.62 us)                   analysis
========================================  ========
as signed off                             472 s
CALDAC without its extracted capacitors   466 s
array without its extracted capacitors    470 s
loads from the schematic                  485 s
========================================  ========

None of the drawn blocks accounts for the difference, so it is not traced.
The first row of the table above comes from runs made on another occasion,
which may have loaded the machine differently.
