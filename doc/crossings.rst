Crossings
=========

The corners of the sign-off put slow devices with the low supply and cold,
and fast devices with the high supply and hot. The specification's ranges
also allow the crossings below, so the shortest testbench of each block ran
once at each of them, at both ends of the logic supply, before the corners
were closed. ``make crossings`` runs them from ``benches/crossings.toml``
(two mismatch seeds each) and leaves the output in ``build/crossings/``.
These runs are outside CI.

========================  =======  ======  ======  =========  =========
crossing                  process  vdd     vdig    temp       passives
========================  =======  ======  ======  =========  =========
ss_cold_high_vdig_low     ss       3.6 V   1.08 V  -40 C      wcs
ss_cold_high_vdig_high    ss       3.6 V   1.32 V  -40 C      wcs
ff_hot_low_vdig_low       ff       3.0 V   1.08 V  105 C      bcs
ff_hot_low_vdig_high      ff       3.0 V   1.32 V  105 C      bcs
ss_passive_bcs_vdig_low   ss       3.0 V   1.08 V  -40 C      bcs
ss_passive_bcs_vdig_high  ss       3.0 V   1.32 V  -40 C      bcs
ff_passive_wcs_vdig_low   ff       3.6 V   1.08 V  105 C      wcs
ff_passive_wcs_vdig_high  ff       3.6 V   1.32 V  105 C      wcs
========================  =======  ======  ======  =========  =========

Results
-------

Every figure comes from the schematics with the cell array, CALDAC and
loads simulated as drawn and extracted (the array with its source mesh),
with the HV bulk networks off. They come from one run of the commands of
``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner
CROSSING --samples 2`` for each testbench and crossing), two simulations at
a time, on the design as it stands in this revision. Each is the worst of
seeds 1 and 2. The columns are the four crossings, each at vdig 1.08 V and
1.32 V.

================================  ========  ===============  ===============  ===============  ===============
figure                            limit     ss_cold_high     ff_hot_low       ss_passive_bcs   ff_passive_wcs
================================  ========  ===============  ===============  ===============  ===============
unit Rout at the lowest output    300 MOhm  423, 423         511, 511         413, 413         488, 488
comparator offset (mV)            ±12       3.08, 3.08       3.61, 3.61       3.15, 3.14       3.58, 3.58
comparator decision (ns)          5         1.99, 1.21       1.37, 1.15       1.87, 1.20       1.36, 1.11
comparator noise (uV rms)                   149, 149         199, 199         151, 151         192, 192
switch saturation margin (mV)     0         504, 504         240, 240         607, 607         198, 198
full-scale settling (ns)          12        9.34, 9.34       8.11, 8.11       7.67, 7.67       9.82, 9.82
clock edge to settled (ns)                  10.5, 10.3       9.29, 9.17       8.91, 8.71       10.9, 10.8
clock feedthrough, up (LSB)       0.1       0.020, 0.020     0.023, 0.025     0.027, 0.025     0.019, 0.020
clock feedthrough, down (LSB)     0.1       0.033, 0.033     0.035, 0.035     0.033, 0.032     0.036, 0.036
vdrv droop at the step (mV)       10        7.66, 7.67       6.69, 6.69       5.95, 5.95       8.30, 8.30
================================  ========  ===============  ===============  ===============  ===============

The settling, feedthrough and droop figures come from the step testbench
(the analog top level without the logic), the others from the array,
comparator and switch testbenches. The feedthrough is read from one clock
period after the step to the end of the hold, against the mean of the
hold's last 10 ns.

Every block works at every crossing and at both ends of the logic supply,
and every row met its limit (40 of 40). At ss, 3.6 V and -40 C, where the
drivers' write was weakest, the full-scale step is 2236 to 2240 mV. The
array and comparator figures do not depend on vdig. The decision time
does, because the latch's enable and the clock pass level shifters from
vdig.

The thinnest figure is now the clock feedthrough after the step down with
fast devices, 3.6 V, 105 C and high resistors, 0.036 LSB against 0.1 LSB.
An earlier run of the crossings gave 0.081 LSB there, with the steps taken
0.8 us after the supply ramp while ``vbc`` and the driver rail were still
settling, and with the feedthrough read over the last four clock periods of
each hold. The testbench now steps after the IP's start-up time and reads
the feedthrough as its row defines. The switch saturation margin at that
crossing is 198 mV (11 mV with the rail one follower Vgs below vdd).

The whole box
-------------

The switch and write testbenches are short enough to run at every extreme
of the specification's box: process ss, ff, sf and fs, vdd 3.0 and 3.6 V,
vdig 1.08 and 1.32 V, -40 and 105 C, and wcs and bcs passives together, at
seeds 1 and 2. ``make box`` generates the 32 corners, runs both testbenches
at each logic supply (256 runs, about 40 minutes on 8 cores) and writes a
summary to ``build/box/summary.md``. The figures below come from one such
run on this revision, on the schematics with the drawn and extracted cell
array. Every run gave its figures.

=====================================  =========  =======================================
figure, worst of 128 runs              limit      where
=====================================  =========  =======================================
switch saturation margin               104.6 mV   ff, 3.0 V, 105 C, wcs, seed 2
latches unwritten at a falling edge    0          (none at any point)
latches passing data on a rising edge  0          (none at any point)
clock overlap at the rising edge       0.63 ns    ss, 3.0 V, 105 C, wcs, vdig 1.08 V, seed 1
smallest switch gate difference        2.15 V     ss, 3.0 V, -40 C, bcs, seed 2
clock edge to switch crossing          2.04 ns    ss, 3.0 V, 105 C, wcs, vdig 1.08 V, seed 1
=====================================  =========  =======================================

The two rows on races and overlap come from a later run of the write
testbench alone over the same 32 extremes at both logic supplies (128 runs,
``scripts/box.py --bench write -j 2``, schematic with the drawn array,
CALDAC and loads, two simulations at a time beside about six others). It
judges the overlap where the latch feet start to conduct (0.5 V) rather than
at half swing, which gave 0 ns before, and counts a race anywhere from 9 ns
after a falling edge to the next one. The overlap is 0.33 to 0.63 ns at
every point, and no latch raced at any of them.

The saturation margin is lowest with fast NMOS, 3.0 V, 105 C and high
resistors (104.6 mV with ff, 117.1 mV with fs) and at least 273 mV with slow
NMOS. At the worst point the margin is 104.62 mV at vdig 1.08 V and
104.62 mV at 1.32 V, because the switch gates swing between vss and vdrv
whatever the logic supply.

The clock edge to the switch crossing is longest with slow devices, hot and
at 3.0 V, 2.04 ns against a budget of 2 ns set at the slow corner, where it
is 1.52 ns. The budget exists to keep the switching well inside the half
period between the falling edge and the next data (10 ns), so 0.04 ns over
it costs no margin that a row depends on. Settling is timed from the moment
the output leaves its old level.

The lowest logic supply at which every driver latch and both enable
shifters still write was searched with ``scripts/write_vdig.py`` at the
write testbench's own corners (ss and sf devices, 3.6 V, -40 C, wcs). A
bisection on seeds 1 and 2 passed at 0.853 V and failed at 0.835 V
(``write_ss`` missed eight latches at seed 1 and three at seed 2). Seeds 1
to 20 at 0.87 V then passed at both corners, run as two ``signoff sim``
calls rather than by the target in one go. The write therefore holds
0.21 V below the lowest logic supply of the specification.

The step testbench over the box
-------------------------------

``make box-step`` runs the step testbench at the same 32 extremes without
mismatch, at vdig 1.08 V, and writes ``build/box-step/summary.md``. The
logic supply sets only the drivers' write, which the write testbench covers
at both ends. The figures below come from one such run (two simulations at
a time) on the schematics with the drawn and extracted array, CALDAC and
loads. Every run gave its figures. The feedthrough is read as its row
defines it, from one clock period after the falling ``clk`` edge of the
step to the end of the hold, against the mean of the hold's last 10 ns.

=====================================  =========  ==========  ===================================
figure, worst of 32 runs               limit      worst       where
=====================================  =========  ==========  ===================================
vdrv droop after a full-scale step     10 mV      8.58 mV     fs, 3.6 V, 105 C, bcs
clock feedthrough, step down           0.1 LSB    0.039 LSB   ss, 3.6 V, 105 C, bcs
clock feedthrough, step up             0.1 LSB    0.031 LSB   ss, 3.0 V, 105 C, bcs
full-scale settling to 0.5 LSB         12 ns      9.83 ns     fs, 3.0 V, 105 C, wcs
clock edge to settled                             11.47 ns    ss, 3.0 V, 105 C, wcs
=====================================  =========  ==========  ===================================

The droop is largest at 3.6 V and 105 C with every process (8.0 to 8.6 mV),
because the switch gates then swing highest. An earlier run of the same
target, with 100 devices of ``Mdecouple`` under the rail's MIM, found
9.78 mV at the same point, which is why the gate capacitance now fills the
MIM's footprint. The settling is longest with wcs passives at 105 C, where
the loads are highest. The clock-referred figure adds the delay from the
falling ``clk`` edge at the pin, which is longest with slow devices, hot and
at 3.0 V.

Before this reading the testbench took the feedthrough over the last four
clock periods of each hold against their own mean, and missed the tail that
follows a step. Read as defined, the figure is 0.031 to 0.039 LSB over the
box. It is made of two parts:

* narrow kicks at each clock edge, 0.02 to 0.03 LSB, seen in every held
  code,
* a tail after the step down, 0.018 to 0.025 LSB in the second clock period
  after the step (at most 0.006 LSB after the step up), which decays with a
  time constant of about 40 ns.

The tail follows ``vbn``, not the driver rail. The switching kicks ``vbn``
by about 0.4 mV, and one clock period after the step down 29 to 45 uV are
left on it over the box. Every source follows that line, so it moves a
full-scale code by about 0.02 LSB. ``vdrv`` is 4.6 to 6.3 mV below its
settled level at the same moment, after both steps alike, and the output
shows no matching tail after the step up. The tail takes at most a quarter
of the 0.1 LSB limit, under the half at which the rail's recovery would
have to be made faster, so the bias is unchanged. A faster rail would not
shorten this tail, since it comes from ``vbn``.

The whole circuit at the slowest switching point
------------------------------------------------

A calibration decision has the least time after the drivers switch with
slow devices at 3.0 V and 105 C with wcs passives, where the switches cross
2.04 ns after the clock edge. The whole-circuit testbench ran there at seeds
1 and 2 (``signoff sim signoff/azocaldac.toml dac --corner ss_hot_low_wcs
--samples 2``, own corner ``ss_hot_low_wcs`` at vdig 1.08 V, schematic with
the drawn array, CALDAC and loads, two simulations at a time beside about
five others). Every row of the dac testbench was met at both seeds.

=====================================  =========  ===============
figure                                 limit      seeds 1, 2
=====================================  =========  ===============
INL after calibration, transistors     0.5 LSB    0.148, 0.238
INL of the replayed searches (model)              0.149, 0.276
INL before calibration (model)                    0.193, 0.130
table entries that differ in replay               0, 8
DNL after calibration                  0.5 LSB    0.106, 0.086
SFDR, bin 13 of 128                    48 dB      56.83, 56.59
full-scale settling to 0.5 LSB         12 ns      9.88, 9.81
the same from the clock edge                      11.63, 11.54
clock feedthrough of a held code       0.1 LSB    0.025, 0.025
cal_err                                0          0, 0
CPU of the run                                    1,272 s, 1,258 s
=====================================  =========  ===============

The replay takes the cell and CALDAC currents that the run measured in one
held code and repeats every search on them as DC decisions. At seed 2 one
correction came out a code apart, which moves the eight table entries from
that cell on, and the transistors' INL is the lower of the two. Both are
draws of the same one-code quantization of a search, so the replay is a
cross-check and not a reference. The settling margin of a single decision
after the largest trial step is measured by the trial testbench
(``doc/blocks/drivers_comparator.rst``).
