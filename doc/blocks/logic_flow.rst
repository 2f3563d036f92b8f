Logic flow
==========

The logic (``azocaldac_logic``, every file under ``rtl/`` except the
co-simulation wrapper) goes from RTL to a routed and filled layout on
sg13g2_stdcell through the stock OpenROAD flow scripts for ihp-sg13g2. We
change none of the flow's scripts. The design's own settings are in
``flow/config.mk`` and its constraints in ``flow/constraint.sdc``.

``scripts/flow.py`` runs the flow in ``build/flow/``, times the routed
netlist in OpenSTA one corner at a time, reads the violations from the
flow's own reports and takes the power of a full-scale tone from a
simulation of the routed netlist. It is the command of the ``flow`` bench
and of ``make flow``, and prints::

    setup_slack_ns = 5.784
    hold_slack_ns = 0.123
    violations = 0
    logic_power_mw = 0.894

Flow settings
-------------

==================  ===============================  =================================================
setting             value                            note
==================  ===============================  =================================================
clock               20 ns on ``clk``                 50 MHz
corners             slow and fast                    the kit's Liberty at 1.08 V, 125 C and at
                                                     1.32 V, -40 C, so the flow repairs both
die                 240 x 240 um                     core 200 x 200 um inside the supply rings
tracks              0.48 um in x, 0.42 um in y       on Metal1 to Metal5, on the cell grid
global routing      layer adjustment 0.3             Metal2 to Metal5
clock tree          clusters of 8, buffers 100 um    Liberty's fanout limit of 8 holds on the clock
repair margins      0.1 ns setup and hold
fill                sg13g2_fill_1, sg13g2_fill_2     the platform's list adds decap cells
threads             2                                CI runs the flow beside six ngspice runs
frontend            slang                            the RTL is SystemVerilog
==================  ===============================  =================================================

The platform's own tracks miss the cell grid. With them, pin access took
322 s before global routing, against 40 s on the tracks above.

A hook after detailed routing (``flow/route_check.tcl``) writes the number
of unrouted nets into the route log. The flow itself only stops on one.

Constraints
-----------

Every input reaches the logic through a kit buffer of the IP, so the
inputs are driven by sg13g2_buf_2. The outputs are taken by the driver
latches on the falling edge of ``clk``, so their budget counts from that
edge. The constraints are the same in the flow and in the final timing.

=====================  ==========  ==========  ====================================
port                   max (ns)    min (ns)    reference
=====================  ==========  ==========  ====================================
``data``, ``rst_n``    4.0         0.5         rising ``clk``, input delay
``cmp``                8.0         1.0         rising ``clk``, input delay
every output           3.0         0.0         falling ``clk``, output delay, 10 fF
=====================  ==========  ==========  ====================================

Data and ``rst_n`` come from pads and keep a fifth of the period for the
pad and its wire. ``cmp`` comes from the latch, which resolves within 5 ns
of its clock at slow. The 3 ns before the falling edge are left for the
output buffer, the level shifter and the latch's setup.

On-chip variation is a derate of 0.95 early and 1.05 late on cells and
nets. The clock has 0.1 ns of uncertainty for setup only. A first run with
the same 0.1 ns on hold made the flow insert 110 hold buffers at the fast
corner, most of them where a table register feeds its own enable
multiplexer. Jitter does not act
between a launch and a capture on the same edge, and without it the flow
inserts 8.

Results
-------

The figures are measured on ``6_final.v`` with ``6_final.spef``, the flow's
own extraction. The platform's extraction rules hold one RC model, so both
corners use the same parasitics. Note that the kit has no slow Liberty at
-40 C, so the slow corner is timed at 125 C.

==============================  ==========  ==========
figure                          slow        fast
==============================  ==========  ==========
worst setup slack (ns)          5.784       6.421
worst hold slack (ns)           0.186       0.123
==============================  ==========  ==========

The worst hold path at fast is the direct connection between the two
flip-flops of the reset synchroniser. Recovery and removal checks on the
reset tree are included, and the worst of them (removal at fast) has
0.27 ns of slack.

======================================  ===========
layout                                  value
======================================  ===========
cells after synthesis                   1,099 (18,839 um2)
cells after routing                     1,173 (19,557 um2)
flip-flops                              182 (8,916 um2)
clock buffers and inverters             51
repair buffers                          125, of them 8 for hold
core utilization                        49.8%
wire length                             32.5 mm, 7,881 vias
DRC violations (router)                 0
antenna violations                      0
unrouted nets                           0
======================================  ===========

The detailed router starts from 311 violations and is clean after its
fifth iteration.

Power
-----

The power is OpenSTA's report at the typical corner (1.2 V, 25 C) on the
routed netlist with its parasitics, with the activity of a full-scale tone
read from a VCD. All 4,098 pins of the netlist take their activity from the
simulation.

==================  ==========
group               mW
==================  ==========
sequential          0.545
combinational       0.062
clock tree          0.288
total               0.894
==================  ==========

The testbench (``tests/logic/tone_activity.sv``) resets the logic and
calibrates it against a comparator that answers from a fixed 16-bit pattern
(1001 1100 0110 0011), one bit a cycle while ``cmp_en`` is high. This
pattern keeps ``cal_err`` low and spreads the table entries, so ``cal``
switches with the tone. ``cal_done`` rises on the 426th rising edge. It then
feeds four records of the dac testbench's tone (bin 13 of 128, the same
phase), one code per clock cycle changing on the falling edge, and dumps
only those 512 cycles. Every sample is checked on ``u``, ``b`` and ``sp``
two falling edges after it is set, with none wrong on the routed netlist.

Icarus rejects the kit's Verilog cell models (edge-sensitive paths with
``ifnone``), so the netlist is simulated with models that Yosys writes from
the Liberty functions, with zero delay. Glitches are therefore not counted.

The specification's power row judges ``dac.power_mw`` alone. A signoff
goal reads only the figures of a run, where a testbench's figure appears as
the worst value of a row (``spec.ROW``). The logic's power therefore has an
own row, ``logic_power``, and the goal ``total_power_mw`` bounds
``spec.power + spec.logic_power`` at 10 mW. A goal written on
``dac.power_mw + flow.logic_power_mw`` stops with "this run measured no
figure".

Running it
----------

``make flow`` or ``signoff sim signoff/azocaldac.toml flow`` runs the
whole bench. ``python3 scripts/flow.py --measure-only`` measures the last
run in ``build/flow/`` again. The bench exits non-zero when a report, a
log line or a number is missing or unreadable, when the router's DRC report
and its log disagree, when a driven net lacks parasitics, when check_setup
warns, when less than 95% of the pins get activity from the VCD, or when
the routed netlist gives a wrong sample in the tone.

On 8 cores with nothing else running, ``signoff sim`` took 6.0 and 6.5
minutes in two runs, with 530 and 600 s of CPU time. Detailed routing takes
about 3.5 minutes of it and global routing about 45 s. Three runs, one of
them in a fresh clone, gave the same DEF, netlist and database, the same
parasitics and the same figures.
