Design review
=============

The plan was reviewed before any design work by readers who had the
requirements and the plan only. They worked cases through by hand (headroom,
range, sequences, budgets and run time) and reported faults with a failing
case. A second reading of the plan added S1. The plan was fixed before the
circuits were drawn, and no limit was eased.

"Pending" in the last column means that the part which carries the test is
not built yet. Such parts are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cell 1 LSB high gives searches at -4 and +4 codes. Half their
       difference corrects 4 codes where the steered cell needs 8, so
       calibration removes only half of each error.
     - serious
     - The correction of a cell is the whole difference a_p - a_n. The running
       sum stays exact in 1/8 LSB codes.
     - Logic bench case with one cell +4 uA (table step of -8 codes).
   * - R2
     - The model cannot match the transistors on INL when it takes its cell
       currents from another deck, because ngspice draws mismatch in parse
       order, and a replayed search that flips by one code carries into every
       later table entry.
     - serious
     - The agreement figure is built in the whole-circuit session from the
       table the logic wrote and from DC measurements of the same instances.
     - ``model_inl`` in the dac testbench at every corner and seed (cell
       currents read at the switch pairs of the same run), with the replayed
       corrections and table entries printed beside it.
   * - R3
     - With the switch gates at vdd, every on switch is in triode at full
       scale at slow, its tail node loads the output and settling misses
       12 ns.
     - serious
     - The output stage of every driver runs from vdrv, about vdd - 0.7 V, a
       follower rail in the bias block with a MIM capacitor.
     - The switch testbench (Vds - Vdsat of every on switch at codes 0 and
       255, own row ``saturation``), and ``settle`` in the dac testbench.
   * - R4
     - A calibration that rails on a large comparator offset leaves the table
       at zero, and every locked row can still pass. The planted faults had
       no row to fail.
     - serious
     - The dac testbench prints cal_err, held at zero by an own row. The
       comparator and array testbenches carry own rows (offset, decision,
       rout) that the planted faults fail.
     - Own rows ``cal_err``, ``offset``, ``decision``, ``rout``; the planted
       fault of the preamp input device.
   * - R5
     - About 1,500 PSP devices over 16 us make a whole-circuit run of 20 to
       45 minutes, so CI runs long.
     - minor
     - Drivers are kept lean, only the nodes a measurement needs are saved,
       and the testbenches record their CPU time.
     - CPU time of the dac testbench, recorded in the README.
   * - R6
     - The quantization spur of a 128-sample record depends on the tone's
       phase. A -60 dBc DAC spur adding to the worst quantization spur leaves
       less than 52 dB.
     - minor
     - Superseded by S1.
     - Unit test of the ideal code sequence (61.3 dB at pi/256, 56.3 dB at
       the worst phase).
   * - R7
     - Noise and offset at the comparator leave out the 128 units on each
       output and the load mismatch.
     - minor
     - The comparator testbench loads the outputs with the array in the
       calibration pattern, and the loads are sized for 0.5% matching.
     - Comparator testbench (offset by DC search, noise by .noise); the
       20-seed offset sweep (``make sweep-offset``).
   * - R8
     - 300 MOhm a unit at 5 MHz is out of reach, because a tail node of
       about 70 fF caps it near 0.5 MOhm.
     - minor
     - The Rout row is taken at DC at the lowest output at slow, and the
       5 MHz figure is printed.
     - Own row ``rout`` in the array testbench.
   * - R9
     - The sign of the code difference was loose, and the power row left out
       the logic, which runs in co-simulation.
     - minor
     - The correction is a_p - a_n. The datasheet adds the flow's logic power
       to the dac testbench figure.
     - Logic bench case of R1. The goal ``total_power_mw`` on
       ``spec.power + spec.logic_power``, and the datasheet's power table.
   * - S1
     - The SFDR rows do not fix the tone's phase. At pi/256 the quantizer
       floor is 61.3 dB, but at the worst phase it is 56.3 dB, and a DAC spur
       of -56 dBc that passes at pi/256 gives 50.0 dB there.
     - serious
     - The tone runs at the phase where the ideal quantizer is worst
       (1.965 pi/256, 56.3 dB), so the measured SFDR includes the largest
       quantization spur of any phase. The DAC spur budgets become about
       -60.5 dBc at typical and -53 dBc at the corners.
     - ``sfdr_tt`` and ``sfdr`` in the dac testbench, which prints the floor
       of its tone as ``sfdr_ideal_db``.

Review of the first circuit
---------------------------

The first circuit was read again with its netlists and waveforms (the dac
testbench at tt on two further seeds, the dac and switch testbenches at slow
and fast, and a step deck of the analog top level without logic). A second
reading of the plan against the next steps added W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The dac testbench stops on a timestep too small at slow (both seeds)
       and fast (seed 1), and the switch testbench at slow during the supply
       ramp. At a fast regenerative event Newton runs the inner bulk nodes
       of the kit's HV devices to kilovolts, PSP returns NaN and every
       smaller step restarts from it. Tolerances, solvers and rshunt only
       move the failure.
     - serious
     - The four bulk resistances of every HV device are set to zero by
       altermod lines that the build writes from the netlists
       (``scripts/bulk_off.py``) and every testbench reads at the top of its
       control block.
     - Every row of the dac and switch testbenches at slow and fast, both
       seeds; the switch testbench cut at 1.2 us ran through at seeds 1 to 6
       at slow and fast, where five of six stopped at slow without it.
   * - V2
     - Every clock edge moves the differential output of a held full-scale
       code by 0.35 to 0.52 LSB. The slave latch of each driver leaves one
       side floating while clk is high, and the comparator latch kept
       clocking after calibration.
     - serious
     - No driver node floats while the clock runs, and the comparator
       latch is clocked only while cmp_en is high. Settling is measured to
       the end of each held code.
     - ``settle`` at every corner, the own row ``feedthrough`` (largest
       excursion of a settled held code, at most 0.1 LSB), and the step
       testbench.
   * - V3
     - A full-scale step pulls vdrv down by 58 mV, and it recovers with
       about 15 ns, so the on-switch tails leave 0.2 LSB 20 ns later.
     - serious
     - The vdrv capacitor is sized for the gate charge of a full-scale step
       (about 10 mV of droop).
     - ``settle`` at every corner; the droop printed by the step testbench.
   * - V4, W1
     - Drawn as 256 units and 68 dummies, the array adds about 600 devices
       to the whole-circuit run, which already took 35 to 46 minutes of one
       thread.
     - serious
     - The units of each cell are merged into one device with m, and the
       shorted dummies into one of each size, in the project's own
       extraction (``scripts/merge_units.py``). The kit scales mismatch by
       1/sqrt(m w l), so the statistics hold.
     - Tests of ``scripts/merge_units.py``; signoff's lvs of the merged
       netlist (42 devices, against 648 unmerged); CPU time of the dac
       testbench in the README.
   * - V5
     - Each search resolves one code, so each correction carries up to one
       code and the running sum accumulates it. INL after calibration is
       0.15 to 0.25 LSB at tt and reached 0.32 LSB at slow on one seed.
     - minor
     - None needed for the limit. The model will show the spread over many
       samples at every corner.
     - ``inl`` at every corner; the model testbench's worst and 99.9th
       percentile INL after calibration over 1,000 samples at every corner.
   * - W2
     - A cascode fault that patches the schematic alone is not simulated
       once the array bench runs the extracted layout, and no fault moves a
       gating figure of the model.
     - serious
     - The cascode fault patches the layout script and the schematic alike.
       A second named fault with the same patch will fail an own row on the
       model's unit output resistance.
     - Fault ``cascode_gate_on_source_gate`` fails ``rout`` (18 MOhm at
       slow) in both configurations, and ``cascode_gate_on_source_gate_model``
       fails the own row ``model_rout`` (18.4 and 18.2 MOhm).
   * - W3
     - Corners closed on the lumped schematic must be run again once the
       extracted array changes the parse order, and so every mismatch draw.
     - minor
     - Short decks first, then the layout, then the corners once on the
       extracted array.
     - The order of the work.
   * - W4
     - Extracted devices are renumbered, so the model cannot name an array
       device to read its current.
     - serious
     - The model reads cell currents at ports.
     - ``model_inl`` at every corner and seed. The currents are read at the
       switch pairs, which are schematic devices.
   * - W5
     - The logic's power comes from the flow, and testbenches share no
       results, so it cannot enter ``dac.power_mw``.
     - minor
     - ``dac.power_mw`` stays the analog power, and a goal bounds its sum
       with the flow's logic power.
     - The own row ``logic_power`` and the goal ``total_power_mw``.

Review of the signed-off IP
---------------------------

The signed-off IP was read again with its netlists, the drawn array's script
and extraction, and runs at points of the specification's box that no corner
or crossing covered. X2, X5, X6, Z1, Z2 and Z4 concern the array's wiring and
the next drawn blocks and are taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, 3.6 V, vdig 1.08 V and -40 C the step testbench gave a
       full-scale step 10 LSB short at seed 2 (the drivers of b1 and b3
       never switched), and the whole circuit railed its calibration there.
       The master's 1u write devices have vdig of drive against PMOS keepers
       with vdd of drive.
     - serious
     - Write devices 3u on a 4u foot, keepers 0.3u/2u, slave pull-downs
       0.6u. The clock shifter and the enable shifters of the preamp and
       the latch get the same treatment. No device is added.
     - Own row ``write`` (every latch of all 27 drivers and both enable
       shifters written at vdig 1.0 V, 20 seeds, own corners ``write_ss``
       and ``write_sf``). ``make write-vdig`` finds 0.87 V. Every crossing
       at both ends of vdig.
   * - X3
     - The vdrv follower has its body on vdrv, which needs an isolated
       p-well, and the schematic has none, so the drawn block would fail
       LVS and the well's diodes are not simulated.
     - moderate
     - The kit's isolbox (well on vdrv, ring on vdd) is in the schematic.
     - Every testbench with the bias cell; the bias cell's LVS once drawn.
   * - X4
     - The vdrv decoupling, 67 pF of MIM in 44,100 um², is 1.56 times the
       drawn array.
     - moderate
     - 16 pF of MIM stacked over 38 pF of HV NMOS gate capacitance in one
       104 um square (10,816 um²).
     - Own row ``vdrv_droop`` (at most 10 mV) on the step testbench at
       every corner.
   * - X7
     - The preamp offset sigma at fast was 4.1 and 4.6 mV against a 4 mV
       budget.
     - minor
     - The excess was the kit's length spread on a 0.5u pair, which grows
       with Id/gm at fast. The pair is 28u/0.65u.
     - The model testbench's offset at every corner, and ``make
       sweep-model`` (2.45 to 2.61 mV rms over 20 samples).
   * - X8
     - Clock skew is not simulated.
     - minor
     - An Elmore estimate of a 400 um spine gives 4 to 21 ps against 50 ps.
       The skew is simulated once the driver row is drawn.
     - Pending (``clock-skew``).
   * - X9
     - The README gave the array as 187 by 151 um and 27,415 um², which do
       not agree.
     - minor
     - The drawn array is 187.3 by 146.4 um.
     - The README and the datasheet.
   * - X10
     - The model testbench failed at slow seed 11 on a "singular matrix"
       warning, although every analysis had completed. The shifter latch
       in each preamp copy needed gmin stepping at every slow sample.
     - moderate
     - Nodesets start each shifter and tail near its level. The testbench
       judges each analysis by its rows, the end of the control block and
       finite values, not by words in the log.
     - ``make sweep-model`` (20 samples at tt, slow and fast, no stepping
       of the offset deck) and the judge's unit tests.
   * - X11
     - At ff, 3.0 V, 105 C and wcs passives the on switches had -35 and
       -45 mV of saturation margin, because vdrv sat one small hot Vgs
       below vdd while the outputs were lowest.
     - moderate
     - vdrv follows a replica of the lowest output (an rppd carrying one
       unit, a PMOS shift and the follower), or one follower Vgs below vdd
       where that is lower.
     - Own row ``saturation`` at its own corner ``ff_hot_low_wcs`` in CI,
       and ``make box`` over every extreme of the box.
   * - Z3
     - Calibration and the tone, which the locked rows set, are 79% of the
       simulated time, so shorter records cannot bring the slow run near
       45 minutes.
     - moderate
     - A profile by phase and a cut in devices: the inverse clock is made
       once in the clock buffer and the data complement by kit inverters,
       so the run has 806 MOS devices instead of 910.
     - ``mos_count`` and ``cpu_s`` printed by the dac testbench. With at
       most one run a core the slow run took 1,487 and 1,510 s in the last
       CI, within the aim of 45 minutes (Y4).
   * - X12
     - The repairs cost margin elsewhere. The replica rail recovers from a
       step with a time constant of about 100 ns (16 uA against 54 pF), so
       the step testbench's feedthrough rose to 0.086 and 0.091 LSB at
       ``ff_hot_low_wcs``. The 4u feet and the ``ckb`` spine add 0.15 mW at
       tt.
     - minor
     - The feedthrough figures came from a step 0.8 us after the supply
       ramp. Stepped after the start-up time and read as defined (Y2), the
       worst over the box is 0.039 LSB, and its tail follows ``vbn`` rather
       than the rail, so the rail is unchanged. A 2u foot would give back
       about 65 uW for about 10 mV of write margin and has not been run.
     - ``feedthrough`` and ``power`` in the dac testbench, ``make box-step``,
       and pending ``driver-power``.
   * - X2
     - The array's source was one 0.3 um Metal2 line a row and one 0.3 um
       Metal3 trunk fed from one end, carrying 1.02 mA (over the 0.6 mA of
       IMAXM3). On signoff's RC extraction at tt every unary cell carried
       60.6 uA against 62.9 uA on the capacitance-only netlist, 3.6% low,
       and the sign-off simulated capacitance only.
     - serious
     - A source mesh: a full-width Metal2 line on every row, a 2 um Metal3
       strap over every column and 5.6 um Metal3 bars at the bottom and top.
       Every source lies 0.25 to 0.33 mV above the port, and every wire and
       via meets the current density rules of the process specification
       (section 2.15). The array's configuration simulates signoff's RC
       extraction, where a unary cell carries 62.75 uA.
     - Own row ``unit_current`` on the RC extraction (the first layout gave
       -5.6 to -4.8%, outside -3.6 to 1.4%).
   * - X5
     - Each unary cell in thermometer order lay one row pair nearer the
       centre, so a 1% bowl gave 0.188 LSB of INL before calibration.
     - moderate
     - The cells are assigned to row pairs against the bowl, with the
       curvature in x or y alone as a tie-break. The bowl now gives
       0.052 LSB. The DNL of 0.105 LSB at code 16 is the outer cells
       against the binary block at the centre, which no order changes.
     - ``make gradient`` and its unit tests.
   * - X6
     - The binary cells see 4.4 times the tail capacitance per unit of
       current of a unary cell (28 fF for 4 uA against 95 to 105 fF for
       64 uA), so their switching transients differ.
     - moderate
     - None for the specification's rows. On the meshed array the figures
       are 28.9 fF and 98 to 109 fF (4.5 times), recorded in the array's
       notes. The step-indexed table addresses it.
     - Pending (``table-second-index``).
   * - Z1
     - The dac testbench read the load currents inside the rload
       schematic's resistors. A drawn rload is renumbered, so every dac row
       would have failed on an ngspice error.
     - serious
     - Each load's current is the voltage across it over its resistance,
       which the run measures by KCL at the held code 128 (the drain
       currents of the switches on that output). The loads are drawn and
       simulated as extracted.
     - ``tests/test_probes.py`` follows every probe of every testbench
       through the netlists of the configuration that runs it, and
       ``tests/test_deck_parse.py`` reads every deck with ngspice.
   * - Z2
     - One extraction could not serve both the array's RC sign-off and the
       merged whole-circuit netlist. With resistance the merge leaves the
       units apart and the slow run would pass its time limit.
     - moderate
     - The merged netlists come from a capacitance-only extraction that only
       the Makefile reads (``layout/extract.toml``). ``merge_units.py``
       fails the build on more MOS devices than the schematic has or on any
       resistor. The array's configuration simulates signoff's RC
       extraction.
     - ``tests/test_merge_units.py`` and the row ``unit_current``.
   * - Z4
     - The CALDAC drawn as 128 units of two devices would put about 300
       devices into the whole-circuit run against 14 in the schematic.
     - moderate
     - The units are merged per bit as the array's are, 360 extracted
       devices to 16 (14 and two groups of shorted dummies). The whole
       circuit has 813 MOS devices.
     - ``mos_count`` printed by the dac testbench, and ``merge_units.py
       --mos 16`` in the build.

Review of the repaired drivers and bias
---------------------------------------

The IP after the box, bias and run-time repairs was read again with its
driver, clock buffer, bias and preamp netlists, the write, step and switch
testbenches and the logic's calibration timing. A plan reader then checked
the next work (the decision timing, the spectrum testbench and the driver
row) against the design. Y5, Q3 and Q4 concern the driver row and are taken
up with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y2
     - The step testbench read the feedthrough over the last 80 ns of each
       hold against that window's own mean, while its row reads it from one
       clock period after the step against the settled level. The part left
       out holds the rail's recovery from its droop.
     - serious
     - The testbench reads the feedthrough as defined. Over the box it is at
       most 0.039 LSB (step down, ss, 3.6 V, 105 C, bcs) and 0.031 LSB up. The
       tail after a step follows ``vbn``, which the switching kicks by about
       0.4 mV (time constant about 40 ns), and takes at most 0.025 LSB, under
       half the limit, so the rail's recovery was left as it is.
     - Own row ``feedthrough`` on the step and dac testbenches,
       ``tests/test_step_post.py`` (a tail that the old window missed), ``make
       box-step`` and ``make crossings`` (``doc/crossings.rst``).
   * - Y1
     - No testbench measured the settling margin of a calibration decision.
       The latch evaluates on the rising edge after the falling edge at
       which the drivers switch, so a decision has 10 ns less the switch
       delay (about 6 ns at ss, 3.0 V, 105 C, wcs), and the output and the
       preamp are two poles of about 1.5 ns.
     - moderate
     - The trial testbench measures the margin. With the input 1/4 code beyond
       the threshold after a 16-code step the other way every decision is
       right, and the worst still decides right at 0.148 code, so the decision
       instant stays where it is. The clock buffer delays ``ck``, so the latch
       samples 10 to 11 ns after the output's half-step, and the preamp's pole
       sets the residual.
     - Own row ``trial`` at slow and ``ss_hot_low_wcs`` (ss, 3.0 V, 105 C,
       wcs, vdig 1.08 V), seeds 1 and 2, in CI. The dac testbench at
       ``ss_hot_low_wcs`` met every row (INL 0.148 and 0.238 LSB, replay 0.149
       and 0.276 LSB, ``doc/crossings.rst``).
   * - Y3
     - The driver rail is the lower of one follower Vgs below vdd and the
       replica's level. At tt and slow the replica's gate source is in
       triode and the rail follows vdd, so a vdd step reaches every switch
       gate, while the block notes said that the rail follows the lowest
       output.
     - moderate
     - The block notes say what the rail is. ``benches/supply.sp`` steps vdd
       by 50 mV under held codes 128 and 255: at code 255 the output moves by
       up to 0.255 LSB at tt and 0.288 LSB at slow and keeps about 0.07 LSB
       after 400 ns, at code 128 by 0.02 LSB. The error follows ``vbn``, whose
       PMOS mirrors sit on vdd, and not the rail.
     - ``make supply-step`` (tt and slow, outside CI),
       ``tests/test_supply_post.py``, and the datasheet.
   * - Y4
     - The pending list and the README gave the slow whole-circuit run as
       57 minutes of one thread, from runs on a machine carrying about twice
       as many simulations as cores.
     - moderate
     - The run times are restated from runs with at most one simulation a
       core, and the aim of 45 minutes holds there (``dac-cpu`` is closed).
     - ``cpu_s`` printed by every dac run, and the README.
   * - Y6
     - Settling was timed from the moment the output leaves its old level,
       which leaves out the clock-to-output delay (up to 2.04 ns). The write
       testbench judged the clock overlap at half swing although the feet
       conduct from about 0.5 V, and looked for races only in the last 1 ns
       before a falling edge. The failure notes still gave 7.4 pF for the
       rail.
     - minor
     - The dac and step testbenches print ``settle_clock_ns`` (clock edge at
       the ``clk`` pin to settled) beside the row's figure. The write
       testbench judges the overlap at 0.5 V and a race anywhere from 9 ns
       after a falling edge to the next one. The notes give 62 pF.
     - ``tests/test_dac_post.py``, ``tests/test_step_post.py``,
       ``tests/test_write_post.py``, and the write testbench over the box
       (overlap 0.33 to 0.63 ns, no race).
   * - Q1
     - A later decision instant would leave the logic about 2 ns from cmp
       to the table at the slow Liberty, while the constraint would still
       let cmp arrive 8 ns after the rising edge.
     - moderate
     - The decision instant did not move, because the trial testbench shows
       enough margin on the present edge. The logic, its constraint on ``cmp``
       and the logic testbench's comparator stay as they are.
     - Own row ``trial``, and the flow testbench's slack rows.
   * - Q2
     - Moving the evaluation edge inside the latch cell would void the
       comparator testbench, which reads the decision before ck first falls,
       and the model's noise deck, which holds ck low.
     - moderate
     - Not needed for the same reason. The latch cell and its clock are
       unchanged, so the comparator and model decks stay valid.
     - The comparator testbench's offset and decision rows at tt, slow and
       fast.
   * - Q5
     - A 256-sample tone takes the same sine values at every odd bin, so the
       as-sampled SFDR is 61.9 dB at every tone and a plot of it against
       frequency is flat, and the tone visits too few codes to give its own
       static levels.
     - moderate
     - The spectrum testbench takes the static levels from a superposition
       staircase in its own deck, has its own time limit (60 minutes), and
       judges the largest spur of the dynamic error alone, the output against
       its static levels through a fitted one-pole response with delay. ``make
       spectrum-sweep`` plots that spur against frequency with the SFDR as
       sampled beside its floor.
     - Own row ``dynamic_spur`` (at most -56 dBc at tt, bin 83),
       ``tests/test_dynamic.py``, and ``make spectrum-sweep`` (-67.1 to -71.8
       dBc at five tones from 1 to 22 MHz, ``doc/spectrum.rst``).

The plan reader's lesser points are answered as follows.

* The CALDAC held at one code hides the 64/63 carry. The spectrum
  testbench drives it from a fixed table whose entries straddle zero.
* The dynamic spur is checked once against a run with the largest time step
  halved (-67.9 dBc at 0.2 ns and -68.2 dBc at 0.1 ns in bin 83).
* The trial testbench clocks all 27 drivers, because the decision edge is
  also the drivers' slave edge.
* The rail's resistance to the farthest driver and the shielding of the
  clock spine belong to the drawn driver row.
* A 256-sample tone near fs/3 reaches only about 56 of the (m, d) pairs of
  a step-indexed table, which is left for that table's own testbench
  (pending ``table-second-index``).
