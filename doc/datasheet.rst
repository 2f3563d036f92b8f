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
25 MHz. Data is ignored until then. From the rising edge that takes a code,
the code reaches the switches on the second falling edge, 1.5 clock cycles
later, and the output leaves its old level about 1 ns after that edge.

``cal_err`` is set when a search ends on either rail or a running sum leaves
+-63 codes. The table entries concerned are then saturated, and INL is no
longer guaranteed. A new ``rst_n`` pulse clears the table and calibrates
again. The preamp and latch are off once ``cal_done`` is high.

Results
-------

Every figure below comes from one ``bash .ci/run`` in a clean clone (the
sign-off of ``signoff/azocaldac.toml`` and ``signoff/cell_array.toml``,
which ended in SIGNOFF PASS for both). Where two values are given they are
mismatch seeds 1 and 2. The source column says what was simulated:

* transistors: the whole circuit in ngspice with every analog block from its
  schematic with estimated wire loads, the current-cell array as drawn
  (extracted, capacitance only, the units of each cell merged) and the
  logic in co-simulation;
* block: a testbench of one or a few blocks, with the array as drawn where
  it takes part;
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
INL after calibration (LSB)          <= 0.5   0.150, 0.149  0.143, 0.103  0.204, 0.182  transistors
DNL after calibration (LSB)          <= 0.5   0.121, 0.080  0.172, 0.084  0.152, 0.084  transistors
calibration (25 MHz cycles)          <= 240   212.7         212.7         212.7         transistors
cal_err                              0        0, 0          0, 0          0, 0          transistors
model INL against transistors (LSB)  <= 0.15  0.005, 0.005  0.005, 0.005  0.007, 0.007  model
model INL, table at zero (LSB)       printed  0.388, 0.327  0.423, 0.354  0.345, 0.294  model
INL before trim, 20 seeds (LSB)      printed  0.15 to 0.44                              block
===================================  =======  ============  ============  ============  ===========

The model's agreement is built in the whole-circuit run itself. The current
of every cell and CALDAC bit is read at its switch pair in a held code
(code 128), the loads from the output voltages and load currents of the
same window, and the model builds the 256 levels from the table that the
logic wrote. The figure is the largest difference of INL between the model
and the transistors' staircase over all codes. The model's own replay of
the searches, with the comparator offset fitted to the run's searches,
differed from the logic's table in 1 to 4 of the 15 corrections.

Dynamic performance and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

================================  ===============  ==============  ==============  ==============  ===========
figure                            limit            tt              slow            fast            source
================================  ===============  ==============  ==============  ==============  ===========
SFDR, bin 13 of 128 (dB)          >= 52 tt, >= 48  56.98, 56.94    56.97, 56.68    56.80, 56.81    transistors
step settling to 0.5 LSB (ns)     <= 12            8.20, 8.22      9.00, 9.03      7.45, 7.48      transistors
feedthrough of a held code (LSB)  <= 0.1           0.024, 0.024    0.020, 0.020    0.029, 0.029    transistors
full-scale current (uA)           969 to 1071 tt   1015.4, 1009.8  1018.5, 1014.0  1013.9, 1009.6  transistors
                                  918 to 1122
analog power (mW)                 see below        4.52, 4.55                                      transistors
================================  ===============  ==============  ==============  ==============  ===========

The SFDR tone runs at the phase where an ideal 8-bit quantizer is worst
(56.3 dB), so the figure carries the largest quantization spur of any phase
of that tone.

=====================================================  ==========  ===========================
power at 3.3 V and 1.2 V, 50 MS/s, full-scale tone      mW          run
=====================================================  ==========  ===========================
analog part and the kit inverters (vdd and vdig)        4.55        dac testbench, tt, seed 2
logic, routed, with the tone's switching activity       0.894       flow testbench
total, against 10 mW                                    5.45        goal ``total_power_mw``
=====================================================  ==========  ===========================

The logic's power is OpenSTA's report at the typical corner on the routed
netlist with its parasitics. Its activity comes from an Icarus run of the
same tone on the routed netlist with zero-delay cell models, so glitches
are not counted.

Blocks
~~~~~~

=========================================  ======  ==========  ==========  ==========  ======
figure                                     limit   tt          slow        fast        source
=========================================  ======  ==========  ==========  ==========  ======
unit Rout at the lowest output (MOhm)      >= 300              430, 425                block
comparator offset (mV)                     +-12    1.32, 2.44  1.97, 2.95  0.20, 1.55  block
comparator decision at 0.25 mV (ns)        <= 5    1.28, 1.27  2.11, 2.09  1.05, 1.04  block
switch saturation margin (mV)              >= 0    370, 362    430, 422    289, 281    block
the same at ff, 3.0 V, 105 C, wcs (mV)     >= 0                            117, 105    block
vdrv droop after a full-scale step (mV)    <= 10   7.15, 7.15  6.06, 6.09  8.55, 8.58  block
latches unwritten at vdig 1.0 V, 20 seeds  0                   0, 0                    block
=========================================  ======  ==========  ==========  ==========  ======

The write row runs at its own corners, ss and sf devices at 3.6 V and
-40 C with wcs passives, where the drivers' ratioed write is weakest. Every
latch of the 27 drivers and both enable shifters wrote at vdig 1.0 V in all
40 runs, and ``make write-vdig`` found every latch writing down to 0.87 V.

Over the whole box
~~~~~~~~~~~~~~~~~~

Outside CI, the shortest testbench of each block ran at the crossings of
the specification's ranges at both ends of the logic supply, and the switch
and write testbenches at all 32 extremes of process, supply, temperature
and passives at both logic supplies, two seeds each (``doc/crossings.rst``).
No figure missed its limit. The thinnest were the step testbench's clock
feedthrough, 0.081 LSB with fast devices, 3.6 V, 105 C and high resistors,
and the switch saturation margin, 104.6 mV with fast devices, 3.0 V, 105 C
and high resistors.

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
comparator offset sigma (mV)         2.72, 2.13  2.65, 2.01  2.81, 2.25
comparator noise (uV rms)            171, 171    148, 148    200, 201
INL before calibration, worst (LSB)  0.65, 0.65  0.71, 0.71  0.58, 0.58
INL before calibration, 99.9% (LSB)  0.64, 0.58  0.70, 0.63  0.57, 0.52
INL after calibration, worst (LSB)   0.48, 0.55  0.49, 0.43  0.49, 0.57
INL after calibration, 99.9% (LSB)   0.46, 0.45  0.48, 0.42  0.47, 0.54
samples with cal_err                 0, 0        0, 0        0, 0
SFDR near fs/3, worst (dB)           57.2, 56.2  56.6, 57.9  54.4, 55.5
SFDR near fs/3, median (dB)          67.4, 67.7  68.1, 68.1  67.2, 67.3
===================================  ==========  ==========  ==========

The array matches better than its 3% budget, so a unary cell lies within
about 0.1 LSB of the reference before calibration, and the search step of
one code (1/8 LSB) a correction is of the same size. Calibration therefore
lowers the worst INL of 1,000 samples only from 0.58 to 0.71 LSB to 0.43 to
0.57 LSB, and a few samples in 1,000 end above 0.5 LSB. The transistors'
INL after calibration in the same runs (0.10 to 0.20 LSB) is well below the
model's INL of the same array with the table at zero (0.29 to 0.42 LSB).
The stretch aim of 58 dB for the model's SFDR near fs/3 is missed by the
worst samples. A finer search step during calibration is the way to both.

The planted cascode fault (cascode gates on the source gate line) drops the
unit Rout to 18.3 MOhm at slow and the unit current by 38%, which
makes a CALDAC code 0.19 LSB. The model's INL after calibration
then rises from 0.49 and 0.43 LSB to 0.65 and 0.70 LSB (worst of 1,000), and
its worst SFDR near fs/3 falls from 56.6 and 57.9 dB to 54.0 and 52.4 dB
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
* The whole-circuit run takes about an hour of one thread, against an aim of
  45 minutes (``doc/run_time.rst``).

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

.. figure:: plots/model_inl.png

   The model's largest INL before and after calibration over 1,000 mismatch
   samples, with its parameters from the block testbenches at tt, seed 1.

.. figure:: plots/cell_array_layout.png

   The current-cell array as drawn, 186.3 um by 147.7 um, with its source mesh.

The plots are made by ``scripts/plot_datasheet.py`` (``make plots`` after a
sign-off run) from the run folders of the dac and model testbenches at tt,
seed 1 (``dac_wave.txt``, ``dac_levels.txt`` and ``model_samples.txt``), and
the layout plot by ``scripts/plot_layout.py``.
