Logic
=====

The logic is a single-clock design on ``clk`` (50 MHz) with every output
launched from a flop on the rising edge. It holds a 2-flop reset
synchroniser, the calibration controller, the 15-entry error table, an input
register and the output register. It is written in SystemVerilog under
``rtl/``, one module a file, with ``azocaldac_logic`` as its top.

Ports
-----

========  ==========  ====================================================
port      direction   function
========  ==========  ====================================================
clk       in          sample clock, 50 MHz
rst_n     in          low resets everything at once, calibration starts
                      when it rises
data      in [7:0]    sample code, offset binary
cmp       in          latch decision, 1 when outp carries less current
u         out [14:0]  unary cell k on outp when 1
b         out [3:0]   binary cells of 1, 2, 4 and 8 LSB on outp when 1
sp        out         spare cell on outp when 1
cal       out [6:0]   CALDAC bit k (2^k x 0.5 uA) on outp when 1
cmp_en    out         preamp enable, high only during calibration
cal_done  out         high once the table is written
cal_err   out         a search ended on a rail or a running sum left +-63
========  ==========  ====================================================

Every flop has an asynchronous active-low reset from the synchronised
``rst_n``. In reset the outputs show code 0 with a zero correction:
``u = 0``, ``b = 0``, ``sp = 0``, ``cal = 64``, and all three flags low.

Operation
---------

``data`` is taken into the input register on a rising edge. On the next
rising edge the output register launches the thermometer code of
``data[7:4]`` on ``u``, ``data[3:0]`` on ``b``, ``sp = 0`` and the table
entry of ``data[7:4]`` on ``cal``. The drivers take the outputs on the
falling edge after that, so a sample reaches the switches 1.5 clock cycles
after it is taken. Because the correction and the main cells leave the same
register on the same edge, they switch together.

A table entry is a signed code c from -64 to +63 in steps of 1/8 LSB
(0.5 uA). It is driven as ``cal = c + 64``, which puts (c + 64) x 0.5 uA on
outp and (63 - c) x 0.5 uA on outn. Note that code 0 therefore leaves
0.5 uA more on outp than on outn, a constant that the endpoint fit removes.

Calibration
-----------

One calibration step is two clock cycles. On the first rising edge of a
step the controller reads ``cmp`` and launches the next trial, the drivers
switch on the falling edge, and the latch evaluates on the second rising
edge. The decision is read on the rising edge that starts the next step.

Each unary cell j gets two searches in turn:

* search P with cell j on outp and the reference (``b = 0000``, ``sp = 0``,
  16 LSB) on outn;
* search N with cell j on outn and the reference on outp (``b = 1111``,
  ``sp = 1``).

In both searches cells j+1 to j+7 (modulo 15) sit on outp and cells j+8 to
j+14 on outn. A search is one set-up step followed by six bit steps. The
set-up step applies the new pattern with the midscale trial (c = 0,
``cal = 64``) and its decision is discarded, which gives the large step of
the pattern change two cycles more to settle. Each bit step keeps its trial
bit when ``cmp = 1`` and clears it when ``cmp = 0``, so the search ends on
the largest code whose decision is 1.

After search N of cell j the controller adds the correction a_p - a_n to a
running sum S (11 bits, exact) and writes the sum into entry j + 1. Entry 0
is always zero. A sum above +63 or below -64 is written saturated.
``cal_err`` is set, and stays set until the next reset, when a search ends
at -32 or +31 or when the sum leaves +-63. A new ``rst_n`` pulse clears the
table and starts over.

With E the excess current of cell j over the reference and X the
comparator offset referred to the outputs, the two searches end at
a_p = floor(-(E + X) - 0.5) and a_n = floor(E - X - 0.5) codes, with E and
X in uA. The half code comes from the midscale imbalance of the CALDAC. It
is common to both searches, so a_p - a_n is -2E/1 uA whatever X is. A cell
1 LSB high (E = +4 uA) with no offset gives a_p = -5, a_n = +3 and a table
step of -8 codes.

Calibration timing, counted in rising ``clk`` edges after ``rst_n`` rises:

========  ==============================================================
edge      event
========  ==============================================================
1, 2      reset synchroniser
3         ``cmp_en`` rises, start step
5         set-up of search P of cell 0
5 + 14 s  set-up of search s (s = 0 to 29)
425       last decision read, entry 15 written, ``cmp_en`` falls
426       ``cal_done`` rises with the first sample on the outputs (the
          outputs reach their accuracy later: datasheet, Use)
========  ==============================================================

``cal_done`` therefore rises on the 426th rising edge after ``rst_n``
rises, that is 425 to 426 clock periods (8.50 to 8.52 us) depending on
where ``rst_n`` rises within a cycle. That is 213 cycles of 25 MHz against
the specification's limit of 240. The first output sample comes from the
data taken on edge 425.

Co-simulation
-------------

``rtl/azocaldac_cosim.sv`` wraps the top in one input and one output vector
for the d_cosim model of ngspice with Icarus. It is compiled with the
wrapper last, so that only it carries the time scale::

    iverilog -g2012 -s azocaldac_cosim -o azocaldac_cosim \
        rtl/azocaldac_reset_sync.sv rtl/azocaldac_thermometer.sv \
        rtl/azocaldac_table.sv rtl/azocaldac_calibration.sv \
        rtl/azocaldac_logic.sv rtl/azocaldac_cosim.sv

d_cosim assigns the nodes of each list most significant bit first, so the
first node of a list drives or takes the highest bit of its vector.

=========  ============  =========================================
vector     bits          signal
=========  ============  =========================================
in_bus     [10:3]        data[7:0]
in_bus     [2]           cmp
in_bus     [1]           rst_n
in_bus     [0]           clk
out_bus    [29:15]       u[14:0]
out_bus    [14:11]       b[3:0]
out_bus    [10]          sp
out_bus    [9:3]         cal[6:0]
out_bus    [2]           cmp_en
out_bus    [1]           cal_done
out_bus    [0]           cal_err
=========  ============  =========================================

The node lists in the deck are therefore written in this order::

    alogic [data7 data6 data5 data4 data3 data2 data1 data0 cmp rst_n clk]
    + [u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0 b3 b2 b1 b0 sp
    +  cal6 cal5 cal4 cal3 cal2 cal1 cal0 cmp_en cal_done cal_err]
    + null logic
    .model logic d_cosim simulation="ivlng" sim_args=["azocaldac_cosim"]

The adc_bridge in front of the logic must have ``in_low`` equal to
``in_high``. With a gap between them a clock edge that falls on a time
point between the thresholds passes through the unknown state, and Icarus
counts 0 to X and X to 1 as two rising edges. In a plain digital run with
0.5 V and 0.7 V thresholds this clocked the logic twice on some edges and
brought ``cal_done`` about 75 cycles early. With both thresholds at 0.6 V
``cal_done`` rose on edge 426 as in Icarus alone. With the default bridge
delays the outputs change about 2 ns after the ``clk`` crossing.

Verification
------------

``benches/logic.py`` compiles and runs both Icarus tests in a fresh
temporary folder, compiles the co-simulation wrapper, and prints
``failures`` and ``reset_unknowns``. It exits non-zero when a tool is
missing, a compilation fails or a figure is not found.

The self-checking bench (``tests/logic/logic_bench.sv``) puts the logic in
a behavioural DAC with drivers that take their inputs on the falling edge
and a comparator that evaluates on every rising edge and answers 4 ns
later, with a random answer while ``cmp_en`` is low. The expected results
come from the Python model, which writes the cases into
``tests/cases/logic_cases.txt`` (``python3 -m azocaldac.cases
tests/cases/logic_cases.txt``). A case holds the cell and reference errors,
the comparator offset, the noise of each of the 180 decisions from a fixed
seed, and the expected searches, table and ``cal_err``. The bench adds each
decision's noise by the controller's cell, side and step, and checks for
every case:

* the edge on which ``cal_done`` rises;
* the pattern in every step (changes only on step edges, 8 and 7 cells, the
  reference on one side, ``cmp_en`` high);
* both search results of every cell, every table entry and ``cal_err``,
  against the model;
* all 256 codes in a shuffled order, with ``u``, ``b``, ``sp`` and ``cal``
  of the same sample on the same edge.

The cases are an ideal array, one cell 1 LSB high without and with two
offsets (the table must not move), a spread of all cells and of the
reference with an offset, whole-code errors against a table worked out by
hand, a spread with comparator noise of 0.15 uA and one with 0.6 uA, a
search railed by a 40 uA offset, one railed by one cell, a running sum
beyond -64 and a restart after an error. A restart in the middle of
calibration is driven by the bench itself. Random data is driven throughout
calibration. A unit test regenerates the cases and fails when the committed
file differs, and the bench fails when the file is missing, garbled, cut
short or lacks one of its named cases.

The reset test (``tests/logic/reset_test.sv``) starts from unknown state
with the clock running and ``data`` unknown, asserts ``rst_n``, releases it
between edges, and watches all 30 outputs until 20 cycles into operation
and through a second reset. It counts the output bits ever seen at X or Z.

======================================  ========
result                                  value
======================================  ========
failures (7151 checks)                  0
reset_unknowns                          0
failures with the planted fault         5001
======================================  ========

The planted fault (``tests/faults/sar_bit_kept.patch``) keeps a trial bit
after a 0 decision, so every search ends at +31.

Synthesis in yosys (``read_slang``, ``synth -flatten``, then mapping to
sg13g2_stdcell at 1.2 V, typical) gives 814 cells with 182 flops
(sg13g2_dfrbpq_1) and 15,645 um2 of cell area, of which 57% are flops. The
table takes 105 of the flops. No latch is inferred.
