Design failures
===============

Each failure met while building azocaldac, with its cause and its fix.

Logic in co-simulation counted a dead counter
---------------------------------------------

A first co-simulated counter stayed at zero. d_cosim takes the first node of
an A-device's list as the highest bit of the Verilog vector, so clock and
reset were exchanged. The whole-circuit testbench now lists every vector MSB
first, and the bit order is given in the logic note.

Calibration finished 75 cycles early in co-simulation
-----------------------------------------------------

With different ``in_low`` and ``in_high`` on the bridge in front of the
logic, a clock edge that stopped between the thresholds went through X, and
Icarus counted 0 to X and X to 1 as two rising edges. Both thresholds now
sit at vdig/2.

Array at twice its current after power-up
-----------------------------------------

In the first whole-circuit runs the outputs sat about 1 V low. The cascode
line ``vbc`` was fed 4 uA into 4 pF of MIM and 263 cascode gates, and was
still rising 1.2 us after the supply ramp. The reference cascode starved,
``vbn`` rose to ``vdd``, and the cascodes alone set the current. The ``vbc``
branch now carries 10 uA into 1 pF and settles within 0.5 us, well inside the
2 us of reset after the ramp.

Timestep too small at the reference input during the ramp
---------------------------------------------------------

The switch testbench stopped at one of two seeds with "timestep too small"
at node ``iref`` while ``vdd`` ramped. The reference current was a constant
10 uA from ``vdd``, which it forced into the diode before the supply could
carry it. The reference current now ramps with the supply, as the reference
of a real system does. The whole-circuit run still stopped there at one seed
until the reference input got the 1 pF of a pin and its wiring.

Transients at -40 C ran twenty times slower
-------------------------------------------

At -40 C the Sparse solver spent about 20 s in every 0.3 us of a bias and
array transient on pivoting, against 0.4 s at 27 C, while the device
evaluation took the same time. KLU does not show it, so every transient
testbench runs with ``.option klu``. The comparator testbench keeps Sparse for
its .noise analysis, which KLU breaks, and changes to KLU after it.

Whole-circuit transient of more than an hour
--------------------------------------------

A first whole-circuit run took about 400 s for each microsecond of the
16.6 us record. At ``reltol = 1e-4`` the step control took about 110 time
points a clock period. With the default tolerance and a 2 ns largest step,
the first 0.2 us took 22 s instead of 62 s. Levels are read as 10 ns
averages at the end of each held code, where the output has settled. The
clock now starts 1 us after the ramp instead of at time zero.

The driver rail capacitor was sized for ten times its load
----------------------------------------------------------

The plan budgeted 0.35 mA from ``vdrv`` for the drivers, and 74 pF of MIM
were drawn to hold it. The drivers draw about 35 uA in all, so the rail was
cut to 7.4 pF. That sizing was wrong too, because the rail must hold the gate
charge of a full-scale step rather than the mean current (below). The rail
now holds 62 pF of MIM over MOS gate capacitance.

Timestep too small after reset at slow
--------------------------------------

The whole-circuit run at slow stopped 90 ns after ``rst_n`` rose, on a
timestep too small with no node named. The co-simulated logic had an output
delay of 1 ps, so its events landed as breakpoints 1 ps from the clock edge
that caused them. With an output delay of 100 ps the same interval runs
through.

Timestep too small during calibration at slow and fast
------------------------------------------------------

The whole-circuit run stopped on a timestep too small a few nanoseconds after
a rising clock edge during calibration: at slow at 3.37 us (seed 1, at node
``iref``) and 4.13 us (seed 2, no node named), and at fast at 5.67 us (seed
1). The switch testbench stopped at slow during the supply ramp. These
attempts moved the failure but did not remove it:

* ``reltol = 1e-4`` took slow seed 2 past 4.4 us, 1.75 times slower.
* ``rshunt = 1e12`` alone stopped at 3.61 us at slow seed 2. On the switch
  testbench cut at 1.2 us it took slow through at seeds 1 to 6, but fast
  then stopped at seed 6.
* ``rshunt = 1e12`` with ``reltol = 3e-4`` stopped at 3.77 us at slow
  seed 1. Adding ``gmin = 1e-10`` did not change that, and Sparse instead of
  KLU stopped at 0.73 us.
* A 100 MOhm output resistance on the reference current took slow seed 1
  past 4.6 us, and was not tried further.

The cause lies in the kit's HV cards. They switch on a bulk and well
resistor network (``rbulko``, ``rwello``, ``rjunso``, ``rjundo``) that gives
every HV device four inner bulk nodes, and nothing limits the Newton step on
them. At a fast regenerative event (the clock level shifter's first edge
during the ramp, a latch deciding) Newton drives those nodes to kilovolts,
PSP returns NaN, and ngspice retries every smaller step from the NaN
solution. The node that the message names is only the first one checked.

The build now writes, for each testbench, an altermod line for each of the
four resistances of every HV device it instantiates
(``scripts/bulk_off.py``), and each testbench reads that file at the top of
its control block. On the switch testbench cut at 1.2 us, slow stopped at
seeds 1, 2, 4, 5 and 6 without it and ran through at seeds 1 to 6 with it,
and fast ran through at seeds 1 to 6. Every figure of this project is
simulated with the HV bulk networks off.

Switch drivers kicked the outputs at every clock edge
-----------------------------------------------------

A held full-scale code moved by 0.35 to 0.55 LSB at every clock edge. The
slave latch of each driver left its low side floating while ``ck`` was high,
and the clock edges moved it between -0.18 V and 0 V through the foot and the
pull-down that was on. The output inverter passed about 9 mV of that to the
on-switch gate, and the tail node under the switch (about 1.5 pF over the 15
unary cells) pushed the charge into the output. Both latches of the driver
are now static with cross-coupled NMOS keepers, the slave's 2u wide, and a
clock edge moves an on-switch gate by about 1 mV. The step testbench shows
0.03 to 0.04 LSB of clock feedthrough.

Switch drivers stuck at slow once their master was made static
--------------------------------------------------------------

With the master's NMOS keepers on ``vss``, ``d`` at 1.08 V pulled the high
side of the master only to about 1.6 V at slow, where the keeper on the other
side was still on, so the master never flipped and several drivers stayed in
their power-up state. The full scale read 0.93 to 1.0 V instead of 2.2 V.
The typical corner did not show it. The master's keepers now have their own
foot on the inverse clock, so they hold only while the master holds and
``d`` writes against the weak PMOS alone, as before.

Comparator latch clocked after calibration
------------------------------------------

The latch kept evaluating on every clock edge after calibration and drove
the disabled preamplifier's loads to 3.96 V and 2.74 V. Its clock is now
gated by ``cmp_en`` inside the latch cell, through a level shifter and a
NAND gate, so the latch stays in reset while calibration is not running.

Driver rail sagged at a full-scale step
---------------------------------------

A full-scale step pulled ``vdrv`` down by 58 mV at tt, and it came back with
a time constant of about 15 ns, so the on-switch tails left 0.2 LSB on the
output 20 ns after the step. The 7.4 pF rail capacitor had been sized for the
drivers' mean current, not for the gate charge of the switches that turn on
together. Nine 70u x 70u MIM capacitors (67 pF) hold the droop below 10 mV at
every corner. A first 44 pF gave 10.1 mV at tt but 13.8 mV at fast, because
the gate charge grows with the rail voltage. The rail later moved to 62 pF
of MIM stacked over MOS gate capacitance in 10,800 um2.

False overshoot from 2 ns time steps
------------------------------------

With the largest time step at 2 ns, Gear took steps as long as the output
time constant on the settling tail and rang, which showed 2.6 LSB of
overshoot that a 0.1 ns step does not show. Settling read 10.4 ns instead of
8.2 ns at tt. The step testbench holds the step to 0.2 ns, which reads within
0.05 ns of a 0.1 ns step. The whole-circuit testbench keeps its 2 ns limit
for the run time, and a PWL source with corners every 0.2 ns holds the step
over the full-scale steps, where settling is read.

Settling missed a late kick
---------------------------

The first settling figure, 20.05 ns at tt, stopped at the start of the 10 ns
window over which the new level is averaged, so a clock kick of more than
0.5 LSB late in the hold was not counted. Settling is now followed to the
end of each held code, and the same runs read about 70 ns. A step still
outside the band at the end of its hold gets the whole hold as its figure.

Unary tails over four rows in the first drawn array
---------------------------------------------------

The first placement shared tu12 to tu14 over the two quadrant rows beside a
4 x 4 centre block, so those cells had tracks in four rows, and every track
ran the full width of the grid. The tail of tu13 carried 172 fF of wiring and
that of tb3 224 fF, against about 100 fF for the other unary cells. The
binary cells and the spare now fill a 2 x 8 block at the centre, tu14 alone
sits beside it, and each track ends at its farthest via, so every unary tail
carries 95 to 105 fF.

Extraction of the array needed its own output
---------------------------------------------

The array configuration names the merged netlist as its extraction, and
signoff extract refused to run while that file did not exist, although the
merged netlist is made from its output. The Makefile sets the configuration's
merged entry empty for the extraction.

Array testbench failed on blocks that are not drawn
---------------------------------------------------

The array's own configuration first ran the array testbench with the bias
cell and the CALDAC sources in it. signoff judges an analog configuration on
drawn blocks only, so every row failed with "bias, caldac_array has no
layout yet". The array's configuration now runs its own testbench, in which
the reference branch of the bias cell is built from kit devices in the
testbench and fed from its current sources.

Calibration no better than the array's own matching
---------------------------------------------------

The drawn array matches better than its budget (unit spread 1.5 to 2.1%
against 3%), so a unary cell is within about 0.07 LSB of its reference
before calibration. Each correction a_p - a_n carries up to one code (1/8
LSB) of search quantization, and the running sum adds these errors over the
15 cells. The model over 1,000 samples puts the 99.9th percentile of INL
after calibration at 0.42 to 0.50 LSB, against 0.45 to 0.59 LSB before. In
the sign-off run at fast the transistors gave 0.187 and 0.208 LSB after
calibration, where the model built from the same run's currents gives 0.167
and 0.187 LSB with the table at zero (``model_inl_before_lsb``). The model's
own replay of those calibrations with an ideal comparator gives 0.117 and
0.303 LSB (``model_replay_inl_lsb``), so the transistors' comparator is not
the cause. A finer search step during calibration is the fix. It is not made
yet and is listed in ``signoff/pending``.

Switch drivers unwritten at slow devices, 3.6 V and vdig 1.08 V
---------------------------------------------------------------

The step testbench at ss, 3.6 V, vdig 1.08 V and -40 C gave a full-scale
step 10 LSB short at seed 2, because the drivers of b1 and b3 never changed
state, and the whole circuit at that point railed its calibration. The
master write is ratioed. A 1u pull-down driven at vdig fought a 0.3u/1u PMOS
keeper driven at the full vdd, and the pull-down's threshold spread is about
10 mV sigma. At vdig 1.0 V on sf all 29 latches of the write testbench stayed
unwritten. The pull-downs are now 3u on a 4u foot and the keepers 0.3u/2u,
and every driver writes down to vdig 0.87 V over 20 seeds at ss and sf.

A stronger master disturbed the held slave
------------------------------------------

With 3u pull-downs the master flips in about 0.35 ns. The 1u slave pull-down
that turns off put its channel charge on the slave's low node (-18 mV), which
moved the on-switch gate by 0.4 mV and raised the feedthrough of the step
testbench at tt from 0.047 to 0.057 LSB. The slave pull-downs are now 0.6u,
which halves the disturbance.

Clock and enable shifters stopped below the logic supply
--------------------------------------------------------

The clock shifter and the enable shifters of the preamp and the latch are
ratioed like the driver master. The clock shifter's 0.5u/0.6u keepers held
``ck`` low at vdig 0.94 V (ss and sf, 3.6 V, -40 C), and the 1u enable
shifters failed at 1.0 V. The clock shifter now has 0.3u/2u keepers, and the
enable shifters 3u pull-downs and 0.3u/2u keepers.

On switches out of saturation at fast, hot, low supply and high resistors
-------------------------------------------------------------------------

At ff, 3.0 V, 105 C with wcs passives the switch testbench gave -35 and
-45 mV of saturation margin. ``vdrv`` sat one follower Vgs below vdd, which is
smallest at fast and hot, while the high resistors put the outputs lowest.
The rail now follows a replica of the lowest output (an rppd carrying one
unit, a PMOS shift up and the NMOS follower back down), and the margin there
is 105 to 156 mV.

The follower gate followed the rail down after a step
-----------------------------------------------------

With no capacitor on the follower's gate, its Cgs pulled the gate down with
``vdrv`` and the follower hardly answered a droop. With 1 pF to vss the 4 uA
gate source held the rail low for 0.6 us after the supply ramp. The gate now
has 1 pF to vdd, so it rises with the supply and holds still against a droop.

Model testbench voided converged runs at new samples
----------------------------------------------------

At slow seed 11, and at samples 7 and 14 of 20, the first point of the offset
deck's DC sweep met a singular matrix and gmin stepping then found the
operating point. The testbench took the word "singular" anywhere in the log
for a failure and voided the run. Because it appended ngspice's warnings
behind its buffered output, the warning seemed to follow the control block.
The enable shifter in each preamp copy is a latch that Newton cannot find set
from zero, so every slow offset deck and every noise deck needed stepping.
Nodesets now start each shifter set and each tail near its level, ngspice
writes the log itself in time order, and each deck is judged by the rows of
its analyses, the end of its control block and finite values.

Preamp offset above its budget at fast
--------------------------------------

The model testbench put the preamp offset sigma at 4.1 and 4.6 mV at fast
(4.03 mV rms over 640 copies), above the 4 mV budget. The kit draws each
device's length with a spread that does not shrink with area, and at
L = 0.5u that term gave 1.7, 2.4 and 3.0 mV at slow, tt and fast, on top of
2.4 mV from the threshold. The pair is now 28u/0.65u, and the sigma over 20
samples is 2.45 to 2.61 mV rms at every corner.

Array source wiring over its current density rule
-------------------------------------------------

The array's ``vss`` ran through one 0.3 um Metal3 trunk fed from one end,
which carried the whole 1.02 mA against 0.6 mA for a wire that narrow
(IMAXM3), and the RC extraction put every cell 3.6% low. The capacitance-only
extraction that the sign-off simulated could not show it. The source now
returns through a mesh of rows, column straps and two bars, and the array
signs off on its RC extraction.

Bulk lines for 42 of 648 devices
--------------------------------

On the RC extraction the array's bulk-network lines, written from the merged
netlist, switched off only the 42 devices whose names the two netlists share.
The DC figures did not move, but a transient could have stopped on a
timestep too small. The lines of the array's and the CALDAC's own testbenches
now come from the unmerged capacitance-only extraction, whose device names
are those of signoff's RC extraction.

CALDAC cascode off the grid
---------------------------

Magic's generator centres the diffusion on a 10 nm grid, so the 0.375 um
cascode was drawn 0.38 um wide, 1.3% over what LVS allows. The schematic now
gives 0.38u.

CALDAC centroids off in y
-------------------------

The devices sit at the bottom of their rows, and the rows had different
heights, so the first CALDAC layout had its bit centroids off the centre in
y. Mirrored rows now have equal heights, and the script stops if a centroid
is off.

CALDAC gate lines coupled into the bias
---------------------------------------

With the CALDAC's ``vbn`` and ``vbc`` lines 0.3 um apart, as in the array,
0.34 pF sat between them, and the step testbench's feedthrough went from
0.05 to 0.11 LSB at tt. The figure was a drift of the held output, because
the step came 0.8 us after the supply ramp while ``vbc`` was still settling
(it settles with a time constant of about 0.2 us against about 9 pF of
cascode gates). A shield between the lines put 0.45 pF on ``vbc`` and did
not help. The lines are now 0.9 um apart, and the step testbench takes its
steps after the 2 us that the IP needs from 90% of vdd.

Load pair with a built-in mismatch
----------------------------------

The first load layout joined the outp segments through Metal2 and vias and
the outn segments on Metal1, 1.8 Ohm apart in the RC extraction (0.18%).
Both links now go through identical via arrays on Metal2 (0.4 Ohm apart).

Whole-circuit post script lost its figures
------------------------------------------

A text replacement of the load columns also renamed another list in the dac
post script, and no test ran the script whole, so a dac run ended without
figures. The name is mended, and a test runs the post script whole on a
synthetic run folder.

Rail droop hidden by a step during start-up
-------------------------------------------

The step testbench stepped 0.8 us after the supply ramp, while ``vbc`` and
the driver rail were still settling, and the rail's rise hid about 1.2 mV
of its droop. Stepped after the IP's start-up time, the droop was 9.80 mV at
fast and 9.78 mV at fs, 3.6 V, 105 C against the 10 mV of its row. The
rail's gate capacitance now fills the footprint of its MIM (120 devices
instead of 100, 62 pF instead of 54 pF), and the droop is 8.6 mV there.

Spectrum tones chosen by .if conflicted
---------------------------------------

A first spectrum deck chose each tone's sources in ``.if`` branches.
ngspice expands every branch, so a source named in two branches conflicted
and a branch that named a missing subcircuit failed at every tone. The data
file now holds every tone's sources in series under their own names, all at
zero except those of the tone that the deck parameter selects.

A deck parameter that signoff did not see
-----------------------------------------

The halved-step run of the spectrum testbench was refused because the deck
seemed never to use ``tmax_scale``. signoff reads ``name = {expr}`` with
spaces around the sign as a plain value, so it did not find the parameter
inside the braces. The deck writes ``.csparam tmax_step={tmax_scale*0.2n}``
without spaces.

Spectrum edges at a 0.5 ns step
-------------------------------

With the largest time step at 0.5 ns the output in the first nanoseconds
after each edge differed from a 0.1 ns run by up to 1.6 LSB. The spectrum
testbench now runs at 0.2 ns, where the dynamic spur is within 0.3 dB of
the 0.1 ns run.

Spectrum post script read a time as a code
------------------------------------------

The first post script took the level before the tone from a time instead of
from the last staircase code. The synthetic test of a known one-pole output
caught it before any run was judged.

Trial testbench measures printed as figures
-------------------------------------------

The trial testbench's first kick measurement used ``meas``, whose result
lines signoff read as figures of the bench. The kick is now computed from
vector slices, which print nothing.

Latch kick mixed with settling
------------------------------

The trial testbench first read the latch's kick over the decision cycle,
where the end of the step's settling and the drivers' falling edge also
move the output. It now reads it over the last cycle of a held start code,
where the input is static.
