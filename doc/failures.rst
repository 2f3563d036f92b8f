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
were drawn to hold it. The drivers draw about 35 uA in all, so 7.4 pF holds
the rail.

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
