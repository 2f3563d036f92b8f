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
     - Pending (model bench and the DC analyses of the dac testbench).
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
     - Logic bench case of R1. The logic power is pending (flow).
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
