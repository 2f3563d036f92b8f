Current path
============

The current path is made of four xschem cells: ``bias``, ``cell_array``,
``caldac_array`` and ``rload``. Every source is an sg13_hv NMOS at a Vov of
about 0.3 V under an NMOS cascode at about 0.25 V, and all of them hang on
two lines, ``vbn`` and ``vbc``, that come from the bias cell. A unit carries
4 uA. The tails are steered by the switch pairs in ``swdrv`` into two 1 kOhm
rppd loads.

Ports
-----

============  ==================================================  ============================
cell          ports, in order                                     function
============  ==================================================  ============================
bias          vdd vss iref vbn vbc vdrv                           source and cascode gates,
                                                                  driver rail
cell_array    vss vbn vbc tu0 .. tu14 tb0 tb1 tb2 tb3 tsp         15 unary cells of 16 units,
                                                                  binary cells of 1, 2, 4, 8,
                                                                  spare of 1
caldac_array  vss vbn vbc tc0 .. tc6                              bit k carries 2^k x 0.5 uA
rload         vdd vss outp outn                                   two 1 kOhm loads to vdd
============  ==================================================  ============================

Unit cell
---------

A unit is a 2.5u/2.5u source with a 3u/2u cascode. The source area sets the
spread: the kit's mismatch model gives sigma(I)/I of 1.9% for one unit at tt
(2.1% at slow, 1.7% at fast, 200 units a run), against a budget of 3%. The
cascode length sets the output resistance, which is 0.44 GOhm a unit at the
lowest tail level at slow.

Each of the 256 units is its own pair of instances (``Msource[255:0]`` and
``Mcascode[255:0]``), so every unit draws its own mismatch. Units 0 to 239
form tu0 to tu14 in sixteens, then come tb0 (one unit), tb1 (two), tb2
(four), tb3 (eight) and tsp (one). The cascodes are per unit because the
common-centroid layout places each cascode beside its source. Sharing one
cascode per cell would save 240 devices, but it would join 16 inner nodes
across the grid and no longer match that layout.

The dummy ring has 68 sites of one source and one cascode each, with gate,
source and drain on vss. Because they carry no current, the schematic has
one instance of each with m=68, which keeps the array at 514 transistor
instances in the whole-circuit run.

Estimated wire loads are 40 fF on each unary tail, 15 fF on each binary and
spare tail, and 200 fF on each of ``vbn`` and ``vbc``.

Bias
----

The reference current enters an NMOS diode (``Mdiode``), is copied into a
PMOS mirror, and comes back as 40 uA into a low-voltage cascode reference
(``Mreference`` under ``Mreference_cascode``). ``vbn`` is the gate of that
reference, which is ten units wide and runs at the same drain voltage as a
unit, so a unit carries 4.00 uA at every corner. The reference sits behind
the mirror because a diode that takes ``iref`` directly would make ``iref``
and ``vbn`` one net, and the two ports must stay apart.

``vbc`` comes from a long diode (``Mcascode_bias``, 2u/6u) fed with 10 uA.
Its W/L puts the cascode gate about one source Vdsat plus 0.2 V above the
cascode Vgs, so the sources keep 0.18 to 0.23 V above Vdsat over the
corners.

``vdrv`` is a 300u/0.5u source follower with its gate on vdd, held down by a
sink of about 26 uA from ``vbn``. Note that the follower has its body on
``vdrv`` and needs its own isolated p-well in layout. With the body on vss
the body effect puts the rail about 1.1 V below vdd, too low for the switch
headroom.

The drivers draw about 35 uA from ``vdrv`` when every one of them toggles
(1.2 uA a driver at tt), far below the 0.35 mA first budgeted, so a 7.4 pF
MIM capacitor holds the rail. ``vbn`` gets 4 pF of MIM against kicks from
the tails, and ``vbc`` 1 pF. No part of the bias is self-biased or has a loop
beyond the mirrors themselves.

The cascode line must settle within the 2 us that ``rst_n`` stays low after
the supply ramp. With 4 uA into 4 pF and the 263 cascode gates, ``vbc`` was
still rising 1.2 us after the ramp. The reference cascode then starved, so
``vbn`` rose to ``vdd`` and the array carried twice its current until
``vbc`` caught up. With 10 uA into 1 pF the line settles within 0.5 us.

CALDAC array
------------

Bit k is one source of 2^k fingers of 1.04u/8u under its own cascode at unit
current density. The 8 um length gives the 0.5 uA finger an area of 8 um2
and a spread of 1.6%, so the mid-code step (bit 6 against bits 0 to 5) has a
sigma of 0.14 to 0.19 code over the corners (100 copies a run), inside 0.25
code. Equal finger widths keep the binary ratio free of narrow-width error.

Because the bits are longer than the units, the CALDAC step drifts against
the LSB by about 4% over the corners (0.475 uA at slow, 0.515 uA at fast).
The calibration measures and corrects in the same CALDAC codes, so the drift
cancels in the table and only moves the search range in LSB by as much.

Load resistors
--------------

Each load is one rppd of 3u/11.31u with its body on vss, 1.00 kOhm at tt. At
the largest output current of 1.09 mA the current density is 0.36 mA/um,
against 1.2 mA/um that the kit's device generator allows. The pair sigma is
0.34 to 0.42% from 200 pairs at each of two seeds. The output line
capacitance is left to the top level, which adds it once.

Array testbench
---------------

``benches/array.sp`` holds every tail at 1.3 V, which is where an on switch
with its gate at ``vdrv`` leaves the tail in operation. It prints the 20
cell currents (``i_tu0`` .. ``i_tsp``), the CALDAC bit currents, the CALDAC
step and mid-code DNL, the bias voltages and the bias current. We take the
output resistance at 1.1 V, the tail level at the lowest output at slow
(``vdrv`` under load minus a switch Vgs), as 16 times that of unary cell
tu0. ``benches/array_post.py`` reads ``cells.txt`` from the run folder and
builds the 256 levels by superposition with the spare cell left out.

A ``.nodeset`` on the bias nodes is needed at -40 C, where the operating
point otherwise takes 30 s of gmin stepping for each of the four analyses.

Results
-------

Schematic, array testbench, fixed seeds 1 and 2 unless stated. The loaded
``vdrv`` and the least tail voltage come from a transient and an operating
point of the same cells in separate decks, without mismatch, and are not
project testbenches yet.

======================================  ==============  ==============  ==============
figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
vbn (V)                                 0.886           0.964           0.799
vbc (V)                                 1.415           1.441           1.402
vdrv idle (V)                           2.715           2.301           3.152
vdrv at 0.35 mA, mean and minimum (V)   2.589, 2.532    2.193, 2.141    3.000, 2.937
bias current with iref (uA)             90.8            90.4            91.3 (before the vbc change)
unit current, no mismatch (uA)          4.00            4.02            3.99
full scale, 255 LSB (uA)                1012, 1014      1015, 1017      1011, 1013
rout of a unit at 1.1 V (MOhm)          483, 493        455, 437        511, 514
rout of a unit at 5 MHz (MOhm)          6.8             6.4             7.2
pre-trim INL (LSB)                      0.357, 0.142    0.389, 0.154    0.318, 0.127
pre-trim DNL (LSB)                      0.226, 0.182    0.248, 0.197    0.200, 0.162
CALDAC step (uA)                        0.495, 0.497    0.474, 0.476    0.513, 0.515
least tail voltage (V)                  0.84            0.78            0.94
======================================  ==============  ==============  ==============

The least tail voltage keeps 0.15 V above Vdsat on both the source and the
cascode of every unit and CALDAC bit. Over 20 seeds at tt the pre-trim INL
lies between 0.123 and 0.392 LSB.

The testbench was also run once at seed 1 on the crossings, in plain ngspice
with the same deck. At ss, -40 C and 3.6 V the unit rout is 454 MOhm, the
pre-trim INL 0.388 LSB and the least tail voltage (operating-point deck)
0.77 V. At ff, 105 C and
3.0 V they are 538 MOhm, 0.319 LSB and 0.92 V, with ``vdrv`` idle at 2.55 V.

The 5 MHz figure is set by the tail capacitance of about 75 fF a unary cell,
so it is printed and not held to 300 MOhm.

Planted fault
-------------

``tests/faults/cascode_gate_on_source_gate.patch`` ties the cascode gates of
the array to ``vbn``. The cascodes then sit in series with the sources as
one long device, and the unit output resistance at slow falls from 0.44 GOhm
to 18 MOhm, so the ``rout`` row fails. Full scale also drops to 635 uA.