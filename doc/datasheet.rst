azocaldac datasheet
===================

azocaldac is an 8-bit, 50 MS/s segmented current-steering DAC for IHP
SG13G2. Its analog part runs from a 3.3 V supply on sg13_hv devices, and its
logic runs from 1.2 V on sg13g2_stdcell. The 255 LSB of current (4 uA each)
are split into 15 unary cells of 16 LSB and a binary segment of 1, 2, 4 and
8 LSB. At every power-up the logic compares each unary cell with a 16 LSB
reference on the on-chip comparator and writes a table of 16 signed
corrections. In operation the four MSBs of each sample select an entry, and
a 7-bit calibration DAC (CALDAC) adds it to the outputs on the same clock
edge as the main switches. The outputs are two 1 kOhm loads to ``vdd``, on
chip, each driving 1 pF.

Ports
-----

==========  =========  ==============  ============================================================
port        direction  domain          function
==========  =========  ==============  ============================================================
vdd         supply     3.0 to 3.6 V    analog supply and return of the output loads
vdig        supply     1.08 to 1.32 V  logic supply
vss         ground
iref        input      vdd             10 uA reference current into the bias generator
clk         input      vdig            50 MHz sample clock
rst_n       input      vdig            low resets the logic, and calibration starts when it rises
data[7:0]   input      vdig            sample code, offset binary, taken on the rising ``clk`` edge
cal_done    output     vdig            high once the table is written
cal_err     output     vdig            a search ended on a rail or a running sum saturated
outp, outn  output     vdd             differential outputs with on-chip 1 kOhm loads
==========  =========  ==============  ============================================================

The output voltage is V(outn) - V(outp), which rises with the code. One LSB
moves 4 uA from ``outn`` to ``outp``, which is 8 mV differential.

Operating conditions
--------------------

=========================  ==========================================
condition                  value
=========================  ==========================================
vdd                        3.0 to 3.6 V
vdig                       1.08 to 1.32 V
temperature                -40 to 105 C
clk                        50 MHz, rising edges take ``data``
iref                       10 uA into ``iref``, from a source to vdd
external load              1 pF from each output to vss
=========================  ==========================================

Use
---

Hold ``rst_n`` low until 2 us after ``vdd`` has reached 90% of its value,
with ``clk`` running. Calibration starts when ``rst_n`` rises and ends with
``cal_done`` high on the 426th rising ``clk`` edge, which is 213 cycles of
25 MHz. Data is ignored until then.

The figures under Results hold from 290 ns after ``cal_done`` rises, where
the dac testbench sets its first code. The preamp, whose tail is biased from
the current cells' ``vbn``, is switched off as calibration ends, and the bias
takes that long to recover, so the samples before then carry a gain error.
A staircase played from the first sample after ``cal_done`` was seen to fail
the INL limit.

From the rising edge that takes a code, the code reaches the switches on the
second falling edge, 1.5 clock cycles later, and the output leaves its old
level about 1 ns after that edge.

``cal_err`` is set when a search ends on either rail or a running sum leaves
+-63 codes. The table entries concerned are then saturated, and INL is no
longer guaranteed. A new ``rst_n`` pulse clears the table and calibrates
again. The preamp and latch are off once ``cal_done`` is high.

Results
-------

Every figure below comes from one ``bash .ci/run`` in a clean clone (the
sign-off of ``signoff/azocaldac.toml`` and of the configurations of the
three drawn blocks, which ended in SIGNOFF PASS for all four). Where two
values are given they are mismatch seeds 1 and 2. The source column says
what was simulated:

* transistors: the whole circuit in ngspice with the current-cell array and
  the CALDAC sources as drawn (capacitance-only extractions with the units of
  each cell or bit merged), the output loads as drawn (capacitance-only
  extraction), every other analog block from its schematic with estimated
  wire loads, and the logic in co-simulation;
* block: a testbench of one or a few blocks, with the drawn blocks as above
  where they take part;
* drawn: a drawn block alone in its own configuration, on signoff's
  extraction with wire resistance;
* model: ``azocaldac/model.py``, with its parameters from the block
  testbenches of the same corner and seed, or from the currents of the
  whole-circuit run;
* flow: the routed logic from the stock OpenROAD flow, timed in OpenSTA.

Every simulation has the kit's HV bulk and well resistor network switched
off (see ``doc/failures.rst``).

Linearity and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~

===================================  =======  ============  ============  ============  ===========
figure                               limit    tt            slow          fast          source
===================================  =======  ============  ============  ============  ===========
INL after calibration (LSB)          <= 0.5   0.076, 0.185  0.148, 0.231  0.114, 0.165  transistors
DNL after calibration (LSB)          <= 0.5   0.123, 0.110  0.140, 0.128  0.151, 0.098  transistors
calibration (25 MHz cycles)          <= 240   212.7         212.7         212.7         transistors
cal_err                              0        0, 0          0, 0          0, 0          transistors
model INL against transistors (LSB)  <= 0.15  0.006, 0.014  0.007, 0.014  0.008, 0.016  model
model INL, table at zero (LSB)       printed  0.222, 0.160  0.239, 0.179  0.200, 0.137  model
INL before trim, 20 seeds (LSB)      printed  0.16 to 0.45                              drawn
===================================  =======  ============  ============  ============  ===========

The model's agreement is built in the whole-circuit run itself. The current
of every cell and CALDAC bit is read at its switch pair in a held code
(code 128), the loads from the output voltages and load currents of the
same window, and the model builds the 256 levels from the table that the
logic wrote. The figure is the largest difference of INL between the model
and the transistors' staircase over all codes. The model's own replay of
the searches, with the comparator offset fitted to the run's searches,
differed from the logic's table in 0 to 6 of the 15 corrections. Each
load's current is the voltage across it over its resistance, which the run
measures by KCL at code 128 from the drain currents of the switches on
that output.

Dynamic performance and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

================================  ===============  ==============  ==============  ==============  ===========
figure                            limit            tt              slow            fast            source
================================  ===============  ==============  ==============  ==============  ===========
SFDR, bin 13 of 128 (dB)          >= 52 tt, >= 48  56.95, 56.48    57.05, 56.62    57.14, 56.65    transistors
step settling to 0.5 LSB (ns)     <= 12            8.69, 8.66      9.38, 9.34      8.11, 8.02      transistors
the same from the clk edge (ns)   printed          9.81, 9.78      10.75, 10.69    9.13, 9.04      transistors
feedthrough of a held code (LSB)  <= 0.1           0.024, 0.024    0.023, 0.020    0.030, 0.030    transistors
full-scale current (uA)           969 to 1071 tt   1015.5, 1013.2  1017.6, 1014.8  1013.3, 1011.6  transistors
                                  918 to 1122
analog power (mW)                 see below        4.52, 4.55                                      transistors
================================  ===============  ==============  ==============  ==============  ===========

The SFDR tone runs at the phase where an ideal 8-bit quantizer is worst
(56.3 dB), so the figure carries the largest quantization spur of any phase
of that tone. Settling is timed from the moment the output leaves the
0.5 LSB band around its old level until it stays within 0.5 LSB of its new
level. The figure from the falling ``clk`` edge at the pin adds the
clock-to-output delay. The feedthrough is the largest excursion of a held
step code from its settled level, from one clock period after the step to
the end of its hold.

=====================================================  ==========  ===========================
power at 3.3 V and 1.2 V, 50 MS/s, full-scale tone      mW          run
=====================================================  ==========  ===========================
analog part and the kit inverters (vdd and vdig)        4.55        dac testbench, tt, seed 2
logic, routed, with the tone's switching activity       0.894       flow testbench
total, against 10 mW                                    5.44        goal ``total_power_mw``
=====================================================  ==========  ===========================

The logic's power is OpenSTA's report at the typical corner on the routed
netlist with its parasitics. Its activity comes from an Icarus run of the
same tone on the routed netlist with zero-delay cell models, so glitches
are not counted.

Dynamic error over frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The spectrum testbench (``doc/spectrum.rst``) runs the analog top level
without the logic at tt, without mismatch, with the CALDAC driven from a
fixed table that straddles zero. It takes the static level of every code
from a staircase in the same run, then plays a full-scale tone of 256
samples. The output as sampled is limited by the 8-bit quantizer (61.9 dB
at every odd bin of 256 samples at this phase), so the testbench also judges
the dynamic error alone: the output against its static levels passed through
a fitted one-pole response with delay. Its largest spur is the dynamic
error that a static table cannot correct.

======  =========  ============  =============  ==========  ===========
bin     frequency  dynamic spur  SFDR as        floor       source
        (MHz)      (dBc)         sampled (dB)   (dB)
======  =========  ============  =============  ==========  ===========
5       0.98       -67.1         61.60          61.93       transistors
27      5.27       -71.7         61.60          61.93       transistors
53      10.35      -71.8         61.62          61.93       transistors
83      16.21      -67.9         61.61          61.93       transistors
113     22.07      -70.6         61.61          61.93       transistors
======  =========  ============  =============  ==========  ===========

The figures come from one ``make spectrum-sweep`` run. The own row
``dynamic_spur`` holds bin 83 to -56 dBc at tt in every sign-off (-67.9 dBc
in the CI run of the tables above). The
largest spur is the third harmonic (aliased to bin 7 at bin 83) except near
Nyquist, where it is the aliased fifth. With the largest time step halved
the spur in bin 83 moves by 0.3 dB.

Supply steps
~~~~~~~~~~~~

The driver rail ``vdrv`` is the lower of one follower Vgs below vdd and a
level taken from a replica of the lowest output. At tt and slow the first
is the lower, so the rail follows the supply and every switch gate with it.
It rises with the follower but comes back from a rise only through its
16 uA sink (about 0.18 mV/ns on 62 pF). The bias lines of the current
sources come from mirrors on vdd as well. ``make supply-step`` steps vdd by 50 mV under a held code
(schematic with the drawn array, CALDAC and loads, no mismatch, outside
CI).

====================================  ===============  ===============  ===========
figure (vdd +50 mV, -50 mV)           tt               slow             source
====================================  ===============  ===============  ===========
code 255, largest error (LSB)         +0.255, -0.225   +0.288, -0.240   transistors
code 255, error 400 ns later (LSB)    +0.066, -0.073   +0.078, -0.082   transistors
code 128, largest error (LSB)         -0.020, +0.017   -0.023, +0.016   transistors
====================================  ===============  ===============  ===========

The error is a change of the full-scale current through ``vbn``, which
peaks about 40 ns after the step, and not an effect of the rail. A held code
near either end of the range moves by about 0.25 LSB for some 100 ns after a
50 mV step and keeps about 0.07 LSB (0.55% of full scale per volt). Near
mid-scale the two outputs move together and the error is 0.02 LSB.

Blocks
~~~~~~

=========================================  ======  ==========  ==========  ==========  ======
figure                                     limit   tt          slow        fast        source
=========================================  ======  ==========  ==========  ==========  ======
unit Rout at the lowest output (MOhm)      >= 300              421, 413                block
comparator offset (mV)                     +-12    -3.30,      -2.90,      -4.10,      block
                                                   -0.15       -0.29       -0.48
comparator decision at 0.25 mV (ns)        <= 5    1.25, 1.27  2.03, 2.07  1.03, 1.04  block
switch saturation margin (mV)              >= 0    383, 387    442, 446    303, 308    block
the same at ff, 3.0 V, 105 C, wcs (mV)     >= 0                            135, 135    block
vdrv droop after a full-scale step (mV)    <= 10   7.04, 7.07  5.98, 6.01  8.53, 8.59  block
latches unwritten at vdig 1.0 V, 20 seeds  0                   0, 0                    block
wrong decisions after a trial step         0                   0, 0                    block
the same at ss, 3.0 V, 105 C, wcs          0                   0, 0                    block
smallest residual deciding right (code)                        0.148,                  block
                                                               0.148
the same at ss, 3.0 V, 105 C, wcs (code)                       0.133,                  block
                                                               0.141
largest dynamic spur, bin 83 (dBc)         <= -56  -67.9                               block
=========================================  ======  ==========  ==========  ==========  ======

The trial row makes the largest trial step of a calibration search (16
CALDAC codes) one way and lets the input rest 1/4 code beyond the
comparator's threshold the other way, and the latch must decide right at
its usual edge. It runs at slow and at ss, 3.0 V, 105 C with wcs passives
and vdig 1.08 V, where the drivers switch latest. The smallest residual
that still decides right is printed beside it. The dynamic spur row is the
spectrum testbench's tone in bin 83 (below).

The write row runs at its own corners, ss and sf devices at 3.6 V and
-40 C with wcs passives, where the drivers' ratioed write is weakest. Every
latch of the 27 drivers and both enable shifters wrote at vdig 1.0 V in all
40 runs, and ``make write-vdig`` found every latch writing down to 0.87 V.

Drawn blocks
~~~~~~~~~~~~

The current-cell array, the CALDAC sources and the output loads are drawn
by short Magic scripts (``layout/``) from the kit's own devices. Each has its
own configuration of kind analog, which checks DRC with the kit's KLayout
deck and LVS and simulates signoff's extraction with wire resistance. The
whole-circuit runs take the array and the CALDAC from capacitance-only
extractions with the units of each cell or bit merged (42 and 16 devices),
and the loads from signoff's capacitance-only extraction.

=========================================  ============  ===============  ===============  ===============  ======
figure                                     limit         tt               slow             fast             source
=========================================  ============  ===============  ===============  ===============  ======
array: unit current vs reference (%)       -3.6 to 1.4   -2.12, -1.87     -1.35, -1.09     -2.62, -2.39     drawn
array: unit Rout (MOhm)                    >= 300                         440.1, 420.6                      drawn
array: INL before trim, 20 seeds (LSB)     printed       0.16 to 0.45                                       drawn
CALDAC: largest bit-weight error (code)    <= 0.5        0.060, 0.023     0.063, 0.026     0.055, 0.020     drawn
loads: mismatch of the pair (%)            <= 1.5        0.555, 0.294     0.560, 0.291     0.550, 0.297     drawn
=========================================  ============  ===============  ===============  ===============  ======

=================  ==================  ===========  ======================================
block              size (um)           area (um2)   drawn as
=================  ==================  ===========  ======================================
cell_array         186.3 x 147.7       27,517       16 x 16 common centroid, dummy ring,
                                                    source mesh
caldac_array       151.2 x 132.6       20,045       16 x 8 common centroid, dummy ring
rload              25.7 x 12.4         318          interdigitated rppd pair, dummies
=================  ==================  ===========  ======================================

The array's unit current row compares the mean of its 256 units with the
current of the testbench's reference branch per unit. With no wiring
resistance the array sits at -1.2% (tt), -0.4% (slow) and -1.8% (fast), and
the reference alone spreads by 0.6% a seed, so what lies below the limit is
the drop on the source wiring. The first layout, with one source trunk fed
from one end, gave -5.6 to -4.8%. The CALDAC's row is the largest difference
of a bit from 2^k times the unit of a least-squares fit over all bits, and
the loads' row holds the pair to 3 sigma of its 0.5% budget (20 seeds at tt
gave a sigma of 0.43%).

Over the whole box
~~~~~~~~~~~~~~~~~~

Outside CI, the shortest testbench of each block ran at the crossings of
the specification's ranges at both ends of the logic supply, and the switch
and write testbenches at all 32 extremes of process, supply, temperature
and passives at both logic supplies, two seeds each, and the step
testbench at the same 32 extremes without mismatch (``doc/crossings.rst``).
No figure missed its limit. The thinnest were the switch saturation margin,
104.6 mV with fast devices, 3.0 V, 105 C and high resistors, and the rail's
droop after a full-scale step, 8.58 mV with fs devices, 3.6 V, 105 C and low
resistors. The step testbench's clock feedthrough, read from one clock
period after the step to the end of the hold, is at most 0.039 LSB over the
box, and its settling at most 9.83 ns (11.47 ns from the falling ``clk``
edge). The whole circuit at ss, 3.0 V, 105 C, wcs passives and vdig 1.08 V,
where the drivers switch latest, met every row at seeds 1 and 2 (INL after
calibration 0.148 and 0.238 LSB).

Logic
~~~~~

=====================================  ==========  ===========
figure                                 limit       flow
=====================================  ==========  ===========
worst setup slack, slow and fast (ns)  >= 0        5.784
worst hold slack, slow and fast (ns)   >= 0        0.123
routing, DRC and antenna violations    0           0
=====================================  ==========  ===========

The logic has 1,173 cells (182 flip-flops) on 19,557 um2 of cell area. Its
slow corner is timed with the kit's slow Liberty at 1.08 V and 125 C,
because the kit has none at -40 C. The self-checking logic testbench made
7,151 checks against cases written by the model, with no failure, and the
reset test found no unknown output.

Model over many samples
~~~~~~~~~~~~~~~~~~~~~~~

The model testbench measures the unit spread, unit Rout, CALDAC bits,
loads, comparator offset and noise (an estimate from .noise) on block
testbenches at the corner and seed, and runs the model over 1,000 mismatch
samples. The SFDR near fs/3 is that of the static levels, without settling,
glitches or feedthrough.

===================================  ==========  ==========  ==========
figure (seeds 1, 2)                  tt          slow        fast
===================================  ==========  ==========  ==========
unit spread sigma(I)/I (%)           2.06, 2.03  2.23, 2.21  1.84, 1.82
CALDAC unit spread sigma(I)/I (%)    1.91, 2.06  2.06, 2.21  1.74, 1.89
comparator offset sigma (mV)         2.72, 2.13  2.65, 2.01  2.81, 2.25
comparator noise (uV rms)            171, 171    148, 148    200, 200
INL before calibration, worst (LSB)  0.65, 0.65  0.71, 0.71  0.58, 0.58
INL before calibration, 99.9% (LSB)  0.64, 0.58  0.70, 0.63  0.57, 0.52
INL after calibration, worst (LSB)   0.42, 0.45  0.48, 0.46  0.55, 0.52
INL after calibration, 99.9% (LSB)   0.41, 0.44  0.44, 0.42  0.51, 0.51
samples with cal_err                 0, 0        0, 0        0, 0
SFDR near fs/3, worst (dB)           57.5, 56.7  57.4, 58.1  54.4, 55.2
SFDR near fs/3, median (dB)          67.8, 67.9  68.0, 68.1  66.9, 66.9
===================================  ==========  ==========  ==========

The array matches better than its 3% budget, so a unary cell lies within
about 0.1 LSB of the reference before calibration, and the search step of
one code (1/8 LSB) a correction is of the same size. Calibration therefore
lowers the worst INL of 1,000 samples only from 0.58 to 0.71 LSB to 0.42 to
0.55 LSB, and a few samples in 1,000 end above 0.5 LSB. The transistors'
INL after calibration in the same runs (0.08 to 0.23 LSB) is about that of
the model's INL of the same array with the table at zero (0.14 to 0.24 LSB).
The stretch aim of 58 dB for the model's SFDR near fs/3 is missed by the
worst samples. A finer search step during calibration is the way to both.

The planted cascode fault (cascode gates on the source gate line) drops the
unit Rout to 18.4 MOhm at slow and the unit current by 38%, which
makes a CALDAC code 0.19 LSB. The model's INL after calibration
then rises from 0.48 and 0.46 LSB to 0.75 and 0.73 LSB (worst of 1,000), and
its worst SFDR near fs/3 falls from 57.4 and 58.1 dB to 52.6 and 53.4 dB
(the sign-off's run of the fault ``cascode_gate_on_source_gate_model`` at
slow, seeds 1 and 2).

Limitations
~~~~~~~~~~~

* The skew of the clock spine to the 27 driver latches has not been
  simulated on its own.
* The table's second index, by the step from the previous code, is not
  built.
* The search step of one CALDAC code (1/8 LSB) leaves INL after calibration
  about as large as before at the array's matching.
* The switch drivers, the comparator and the bias cell are not drawn yet,
  and are simulated from their schematics with estimated wire loads.

These items are listed in ``signoff/pending``.

Plots
-----

.. figure:: plots/transfer.png

   Transfer curve after calibration, and INL and DNL before and after
   calibration. The levels after calibration are the transistors' staircase
   at tt, seed 1, and the model's levels from the cell currents of the same
   run. The levels before calibration are the model's, from the same
   currents with the table at zero.

.. figure:: plots/calibration.png

   CALDAC code during calibration, tt, seed 1: a set-up step and six trials
   for each of the 30 searches.

.. figure:: plots/spectrum.png

   Spectrum of the full-scale tone in bin 13 of 128 samples at 50 MS/s, tt,
   seed 1.

.. figure:: plots/step.png

   Full-scale steps up and down, tt, seed 1, from the falling ``clk`` edge
   that switches the cells.

.. figure:: plots/dynamic_spur.png

   Largest spur of the dynamic error alone and the SFDR as sampled against
   the tone's frequency, with the ideal 8-bit quantizer's SFDR, tt, no
   mismatch (``make spectrum-sweep``).

.. figure:: plots/model_inl.png

   The model's largest INL before and after calibration over 1,000 mismatch
   samples, with its parameters from the block testbenches at tt, seed 1.

.. figure:: plots/cell_array_layout.png

   The current-cell array as drawn, 186.3 um by 147.7 um, with its source mesh.

.. figure:: plots/caldac_array_layout.png

   The CALDAC sources as drawn, 151.2 um by 132.6 um.

.. figure:: plots/rload_layout.png

   The output loads as drawn, 25.7 um by 12.4 um: two segments a load in the
   order dummy, outp, outn, outn, outp, dummy.

The plots are made by ``scripts/plot_datasheet.py`` (``make plots`` after a
sign-off run) from the run folders of the dac and model testbenches at tt,
seed 1 (``dac_wave.txt``, ``dac_levels.txt`` and ``model_samples.txt``), and
the layout plot by ``scripts/plot_layout.py``. The dynamic-spur plot is
made by ``scripts/spectrum_sweep.py``.
