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

Each cell is one source instance and one cascode instance with m equal to
its number of units (16 for a unary cell, then 8, 4, 2, 1 and 1 for tb3,
tb2, tb1, tb0 and tsp). The kit scales the mismatch of an instance by
1/sqrt(m), so a cell draws the spread of its units summed, which is all that
the cell current and the linearity depend on. We first drew every unit as
its own pair of instances. That put 514 transistors in the whole-circuit
transient, whose run then took more than an hour at one corner. In layout the
16 units of a cell stay spread over the grid, and the inner node of a cell
is strapped across it as one net, so that the layout matches the schematic.

The dummy ring has 68 sites of one source and one cascode each, with gate,
source and drain on vss. Because they carry no current, the schematic has
one instance of each with m=68. The array has 42 transistor instances in
the whole-circuit run.

Array layout
------------

The array is drawn by ``layout/cell_array.tcl``, a Magic script that places
units from the kit's own ``sg13_hv_nmos`` generator and writes
``build/layout/cell_array.gds`` (``make layout``). It is an 18 x 18 grid of
sites at 8 um pitch, 186.3 um wide and 147.7 um high with its trunks
(27,517 um2; the array before the source mesh was 187.3 um x 146.4 um,
27,415 um2). Each site holds a substrate tie, the source and the cascode side
by side, with Metal1 joining the tie to the source and the source drain to
the cascode source.

The 16 x 16 core is a common-centroid grid. Every unary cell has four units
in each quadrant at positions mirrored about both axes, so its centroid is
the centre of the grid. Quadrant rows 0 (outermost) to 6 hold two unary
cells each, alternating by column, and quadrant row 7 holds one beside the
binary block. The binary cells and the spare fill a 2 x 8 block at the
centre:

=====  =====  =====  =====  =====  =====  =====  =====
tb3    tb2    tb3    tb1    tsp    tb3    tb2    tb3
tb3    tb2    tb3    tb0    tb1    tb3    tb2    tb3
=====  =====  =====  =====  =====  =====  =====  =====

The 68 dummies of the ring have their gates strapped to their own sources in
Metal1 and every terminal on ``vss``.

Each row of sites has its gate lines (``vbn``, ``vbc``) in Metal2 below the
devices, and above them a Metal2 track for ``vss`` and for the tail and the
inner node of every cell in that row. Metal1 straps run from each terminal to
its track. Metal3 trunks beside the grid join the tracks of a net over the
rows: the gate lines and the inner nodes on the left, the tails on the
right. Every port is labelled at the top edge, on its trunk, and ``vss`` on
a stub in the middle of the source mesh (below).

.. image:: ../plots/cell_array_layout.png

Placement against gradients
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirroring cancels a linear gradient in every unary cell, whatever the
order of the cells over the rows, but not a bowl, which makes each row pair
a little stronger than the one outside it. The first placement put the unary
cells in thermometer order from the outermost row pair inwards (``tu0`` and
``tu1`` outermost, ``tu14`` at the centre), so that the errors of a bowl
added up over the codes. The rows now hold, from the outside in, ``tu7 tu10``,
``tu14 tu2``, ``tu0 tu12``, ``tu4 tu6``, ``tu3 tu5``, ``tu1 tu11``,
``tu8 tu9`` and ``tu13``. The order came from a search (simulated annealing
over the 15! assignments) of the largest INL under the 1% bowl, with the INL
under a 1% curvature in x or in y alone as a tie-break; many orders reach
the same bowl figure.

``make gradient`` (``scripts/gradient.py``) reads the placement lists of the
script, places them as the script does, gives each unit 1 + g at its site and
prints the pre-trim INL and DNL. The linear gradients run 1% from one side
(or corner) of the 16 x 16 core to the other, and the bowl is 1% low at the
corners, on the site grid (the core rows are 8 um high but the two centre
rows 11.6 um, which the grid ignores). In LSB:

======================  ==============  ==============
1% gradient             INL, DNL        INL, DNL
                        before          now
======================  ==============  ==============
linear in x             0.0003, 0.0003  0.0003, 0.0003
linear in y             0.0003, 0.0003  0.0003, 0.0003
linear at 45 degrees    0.0003, 0.0003  0.0003, 0.0003
bowl                    0.188, 0.105    0.052, 0.105
curvature in x only     0.045           0.057
curvature in y only     0.370           0.084
======================  ==============  ==============

The linear figures are left by ``tb0``, a single unit half a site off the
centre. The DNL under the bowl stays at 0.105 LSB: it is the step where a
cell of the outermost rows turns on against the binary cells at the centre,
where the bowl is highest, and no order of the unary cells moves it. The
two curvature rows (INL only) come from the search and are not printed by
the script.

Source mesh
~~~~~~~~~~~

The first layout took ``vss`` to every row on one 0.3 um Metal2 line fed
from its left end, and joined the rows with one 0.3 um Metal3 trunk about
143 um long, fed from the port at its top. That trunk carried the whole
1.02 mA (3.4 mA/um, over the 0.6 mA that the kit allows a line of that
width), and the sources rose by 4.9 to 6.0 mV in signoff's RC extraction at
tt (a hand solution of the trunk gave 3 to 26 mV). Every unit then carried
3.6% less than with the capacitance-only netlist (below), the same in every
cell, so the linearity never showed it.

Now the ``vss`` track of every row runs the full width of the grid, and a
2 um Metal3 strap over every column (18 in all) joins the rows, with two
Via2 at each crossing. Metal3 bars over the dummy rows at the top and the
bottom (5.6 um wide) join the straps at both ends, and the port is a 4 um
stub in the middle of the top bar, so that the current spreads both ways from
it and reaches every row from above and below. Metal3 over the grid carries
nothing else. The trunk of ``vss`` beside the grid is gone, so the left
trunks moved 1 um inwards.

At full scale (every cell on, which is every code, because the cells are
steered and never off) the sources of the 256 units lie 0.25 to 0.33 mV above
the port in signoff's RC extraction at tt, and a hand solution of the mesh
(straps, bars, rows and vias as resistors, 4 uA into each unit's site) gives
0.13 to 0.36 mV, plus 0.04 mV in each unit's own Via1. The worst current of
each ``vss`` wire and via against the kit's rule (SG13G2 Process
Specification, section 2.15, 11 years at 105 C), from that hand solution:

===================================  ==============  ====================================
vss wire or via                      worst current   rule
===================================  ==============  ====================================
Metal1 strap of a unit, 0.26 um      4 uA            IMAXM1 0.36 mA (0.16 to 0.36 um)
source contacts of a unit (7)        0.6 uA each     JMAXCNT 0.3 mA a contact
Via1 of a unit (one)                 4 uA            JMAXVIA1 0.4 mA a via
Metal2 row track, 0.3 um             11 uA           IMAXM2 0.6 mA (0.2 to 0.3 um)
Via2 at a crossing (two)             6 uA each       JMAXVIA2 0.4 mA a via
Metal3 strap, 2 um                   0.11 mA         JMAXM3 2 mA/um, 4 mA
Metal3 bar, 5.6 um                   0.51 mA         JMAXM3 2 mA/um, 11.2 mA
Metal3 port stub, 4 um               1.02 mA         JMAXM3 2 mA/um, 8 mA
===================================  ==============  ====================================

The unit current is 3.9 to 4.0 uA at every corner, since the bias fixes it.

Extraction and merging
~~~~~~~~~~~~~~~~~~~~~~

The schematic no longer carries estimated wire loads, because every bench
simulates the extracted array. Magic's extraction keeps each unit as its own
pair of devices (648 in all), which would nearly double the whole-circuit
transient. For the whole-circuit runs the Makefile extracts the array with
capacitance only through a small configuration of its own,
``layout/extract.toml``, which no sign-off reads, and
``scripts/merge_units.py`` merges the devices of each cell that share
terminals and size into one device with m, and the shorted dummies into one
device of each size, keeping every capacitor. The merged netlist has the
schematic's 42 devices, and the script fails the build if it holds more than
the count that the Makefile gives it (42) or any resistor. The array's own
sign-off (``signoff/cell_array.toml``) simulates signoff's RC extraction
instead, unit by unit, so the source wiring is judged there and only there.

Each unary cell sits in two rows only, and its tail carries 98 to 109 fF of
wiring (95 to 105 fF before the mesh; the straps over the tracks add about
3 fF), its inner node 85 to 107 fF. The first cell of each row pair carries
103 to 109 fF and the second 98 to 101 fF, because the first has units in
the outermost columns and its tail tracks run one site further (before, the
first cells were the even ones, with 102 to 105 fF against 95 to 98 fF for
the odd ones, 5 to 8% apart). The tails of tb0 to tb3 and the spare carry 20 to
67 fF (``tb0`` 28.9 fF, 27.7 fF before), ``vbn`` 1.01 pF and ``vbc``
0.84 pF (0.95 and 0.78 pF before). The extraction holds 3.44 pF of wiring in
all (3.19 pF before).

The binary cells therefore see far more tail capacitance for their current
than a unary cell: ``tb0`` has 7.2 fF a uA against 1.6 fF a uA for a unary
cell, 4.5 times as much (4.4 before the mesh; 4.2 to 4.7 over the unary
cells). Their tails move more slowly at a step, which makes a glitch that
depends on the code. The dynamic tone bench shows it, and the step-indexed
table is to address it.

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

``vbn`` gets 4 pF of MIM against kicks from the tails, and ``vbc`` 1 pF.
No part of the bias is self-biased or has a loop beyond the mirrors
themselves.

The cascode line must settle within the 2 us that ``rst_n`` stays low after
the supply ramp. With 4 uA into 4 pF and the 263 cascode gates, ``vbc`` was
still rising 1.2 us after the ramp. The reference cascode then starved, so
``vbn`` rose to ``vdd`` and the array carried twice its current until
``vbc`` caught up. With 10 uA into 1 pF the line settles within 0.5 us.

Driver rail
-----------

``vdrv`` feeds the output stages of the drivers, so it is the high level of
every switch gate, and the tail of an on cell sits one switch Vgs below it.
An on switch stays saturated while the output is above ``vdrv`` less about
0.76 V (fast, hot) to 0.93 V (slow, cold), and the tails must stay above
about 0.85 V at slow. The rail therefore follows the lowest output where
it can, and is otherwise one follower Vgs below vdd. A rail one follower
Vgs below vdd alone sat highest exactly where the outputs sit lowest (fast
devices, 105 C, 3.0 V, high resistors), and left the on switches 35 to
45 mV out of saturation there.

The rail is built from three stages, none of them with feedback:

* A replica of the load. One unit source under a unit cascode pulls 4 uA
  through ``Rreplica``, an rppd of 1u x 700u (185 kOhm). It drops 0.68 of
  what a load drops at the largest output current (272 units), so
  ``replica`` sits about 0.4 V above the lowest output and follows the
  load's sheet resistance, the unit current and vdd. The resistor is
  narrower than a load to save area, which costs no tracking because the
  kit's resistor corners move the sheet resistance only.
* A PMOS source follower (``Mshift``, 20u/1u in its own n-well, 4 uA from
  ``Mgate_source``) lifts ``replica`` by its Vgs to ``gate``.
* The NMOS follower ``Mfollower`` (300u/0.5u, 16 uA from four unit sources)
  brings ``gate`` back down by its Vgs and sources the drivers' current.
  Its body is on ``vdrv`` in an isolated p-well, the kit's isolbox
  (``Dfollower_well``) with its n ring on vdd, which the schematic carries
  so that LVS and the well's diodes are covered. With the body on vss the
  follower would need a gate above vdd.

The PMOS Vgs is larger than the NMOS Vgs by 0.05 to 0.15 V over the
corners, so ``vdrv`` sits 0.47 to 0.6 V above the lowest output. Where that
would put ``gate`` within about 0.1 V of vdd (tt, and slow with its high
resistors), ``Mgate_source`` runs out of headroom and the rail stays one
follower Vgs below vdd as before. The rail is thus the lower of the two
levels, and the tails at slow stay near 1.08 V.

The rail capacitor is sized for the charge of a full-scale step, not for
the drivers' mean current (about 35 uA when every driver toggles). When all
switch pairs change at once, the gates that turn on take about 0.45 pC from
``vdrv`` within a nanosecond, far faster than the follower can answer. With
7.4 pF the rail fell by 58 mV at tt and came back with a time constant of
about 15 ns, and the on-switch tails followed it, leaving 0.2 LSB on the
output 20 ns after the step. The rail now holds 62 pF in one
104u x 104u footprint (10,800 um2): four 52u x 52u MIM capacitors (16 pF)
stacked over ``Mdecouple``, HV NMOS gate capacitance with the gate on
``vdrv`` and the rest on vss (120 x 10u x 8.6u, 46 pF in inversion, about
4.4 fF/um2), which fills the footprint of the MIM. The stack gives
5.7 fF/um2, against 1.5 fF/um2 for MIM alone. The ``vdrv_droop`` row holds
the droop within 10 mV at tt, slow and fast. With 100 devices under the MIM
(54 pF) the droop reached 9.80 mV at fast and 9.78 mV at fs, 3.6 V, 105 C
once the step testbench stepped after the start-up time (below), so the
gate capacitance was raised to fill the footprint.

``gate`` has 1 pF of MIM to vdd (``Cgate``), so a droop of the rail does
not pull the follower's gate down through its Cgs. The capacitor goes to
vdd rather than to vss so that the gate comes up with the supply, and
``Mshift`` pulls it down to its level once the replica settles. With 1 pF
to vss, the 4 uA of ``Mgate_source`` held the rail low for about 0.6 us
after the ramp. The rail still dips by up to 0.12 V while ``vbc`` settles
after the ramp, because the replica unit then carries too much current, and
it is within 2 mV of its level 0.8 us after the ramp at every corner.

After a step the follower recharges the rail with a time constant of about
100 ns (its gm at 16 uA against 62 pF), so the tails rise by 4 to 6 mV
over a held code. That drift is not what the output shows. The switching
also kicks ``vbn``, the gate line of every source, by about 0.4 mV through
the array's gate capacitance, and ``vbn`` returns with a time constant of
about 40 ns. Every unit's current follows ``vbn``, so 35 uV left on the line moves
a full-scale code by about 0.025 LSB. On the step testbench at tt (no
mismatch) a least-squares fit of the output's distance from its settled
level, averaged over each clock period from one period after the step,
to that of ``vbn`` leaves 1% of its square, with 5.7 to 8.2 mV of output
per mV of ``vbn``. The rail's
recovery is much the same after the steps up and down (4.1 and 5.4 mV low
one period after the step), while ``vbn`` is left 36 uV low after the step
down and within 3 uV after the step up, and the output tail is 0.021 LSB
after the step down and 0.003 LSB after the step up. The clock kicks themselves, narrow
spikes of about 0.02 LSB at each clock edge, make up the rest of the
feedthrough figure.

Results
~~~~~~~

Schematic with the drawn cell array, ``signoff sim`` at samples 1 and 2.
``ff_hot_low_wcs`` is the project's own corner (ff, 3.0 V, 105 C, wcs
passives, vdig 1.08 V), where the rail one follower Vgs below vdd left the
on switches 35 and 45 mV out of saturation.

======================================  ==============  ==============  ==============  ==============
figure                                  tt              slow            fast            ff_hot_low_wcs
======================================  ==============  ==============  ==============  ==============
switch saturation margin (mV)           409, 373        469, 432        327, 293        156, 115
vdrv at code 0 (V)                      2.651, 2.666    2.271, 2.286    3.029, 3.044    2.319, 2.340
vdrv droop (mV)                         7.13, 7.14      6.11, 6.11      8.41, 8.43      5.89, 5.69
full-scale settling (ns)                8.17, 8.15      8.99, 8.98      7.37, 7.37      9.18, 9.18
clock feedthrough (LSB)                 0.057, 0.059    0.047, 0.046    0.072, 0.073    0.086, 0.091
======================================  ==============  ==============  ==============  ==============

The smallest margin at ``ff_hot_low_wcs`` belongs to the CALDAC's LSB
switch; the unary switches keep 0.22 to 0.26 V. With the rail one follower
Vgs below vdd, the same testbenches gave margins of 354 and 344 mV at tt,
438 and 432 mV at slow and 225 and 214 mV at fast, a droop of 6.8, 5.2 and
9.3 mV with 67 pF of MIM, and a feedthrough of 0.034, 0.026 to 0.031 and
0.040 LSB (0.080 and 0.085 LSB at ``ff_hot_low_wcs``).

The feedthrough of the step testbench has grown by 0.006 to 0.04 LSB, and
at ``ff_hot_low_wcs`` it is within 0.01 LSB of the 0.1 LSB that the whole
circuit's row allows. Most of it is the output's drift while the rail
recovers, which is slower than before (a 16 uA follower against 54 pF,
where the old one had 26 uA against 67 pF).

The table above was taken with the steps 0.8 us after the supply ramp,
while ``vbc`` and the rail were still settling (``vbc`` settles with a time
constant of about 0.2 us against about 9 pF of cascode gates). The step
testbench now takes its steps 2.0 us after the ramp, after the start-up time
that the IP asks for, with the drawn array, CALDAC and loads. At samples 1
and 2 the droop is then 7.99 and 8.03 mV at tt, 9.74 and 9.80 mV at fast
and 7.25 and 7.36 mV at ``ff_hot_low_wcs``, and the feedthrough 0.023,
0.025 and 0.019 LSB. A rail that was still rising at the step hid about
1.2 mV of the droop, so the droop row had only 0.2 mV to spare at fast.
``make box-step`` then ran the step testbench without mismatch at the 32
extremes of process, supply, temperature and passives (vdig 1.08 V), where
the droop reached 9.78 mV (fs, 3.6 V, 105 C, bcs), the feedthrough
0.031 LSB and the settling 9.83 ns. With ``Mdecouple`` at 120 devices the
droop is 8.53 and 8.59 mV at fast and 8.56 and 8.63 mV at fs, 3.6 V, 105 C,
bcs (samples 1 and 2, the same testbench), and ``make box-step`` finds at
most 8.58 mV over the box.

The feedthrough figures in this section were read over the last four clock
periods of each hold, which leaves out the tail after the step. Read from
one clock period after the step, as its row defines, ``make box-step``
gives at most 0.039 LSB (ss, 3.6 V, 105 C, bcs, step down), and the step
testbench at tt without mismatch 0.036 LSB (``signoff sim
signoff/azocaldac.toml step --corner tt --samples 0``). The tail is
carried by ``vbn`` (above), and takes at most 0.025 LSB, so the rail was
left as it is.

Supply steps
~~~~~~~~~~~~

At tt and slow the rail is one follower Vgs below vdd, so it follows the
supply. ``gate`` takes about 40 mV of a 50 mV step at once through
``Cgate`` and the rest within about 100 ns, and the rail follows it. It
rises with the follower's drive, but falls only as fast as its 16 uA sink
discharges 62 pF, about 0.18 mV/ns. A step of vdd therefore reaches every
switch gate and every on-switch tail.

``benches/supply.sp`` holds code 128 and then code 255 on the analog top
level without the logic, with the clock running, and steps vdd by +50 mV
and back by -50 mV (1 ns edges, 400 ns apart, the first 2 us after the
ramp). ``benches/supply_post.py`` prints, for each step, the largest
differential output error against the mean of the 10 ns before it, the
error over the last 10 ns before the next event (385 to 400 ns after the
step), and the movement of ``vdrv`` and ``vbn``. The LSB is the difference
of the two codes over 127. ``make supply-step`` runs it at tt and slow
without mismatch (``signoff sim benches/characterization.toml supply
--corner tt,slow --samples 0``), outside CI. Schematics with the drawn
array, CALDAC and loads:

=====================================  ===============  ===============
figure (vdd step +50 mV, -50 mV)       tt               slow
=====================================  ===============  ===============
code 255, largest error (LSB)          +0.255, -0.225   +0.288, -0.240
code 255, error after 400 ns (LSB)     +0.066, -0.073   +0.078, -0.082
code 128, largest error (LSB)          -0.020, +0.017   -0.023, +0.016
code 128, error after 400 ns (LSB)     -0.000, +0.002   -0.000, +0.001
vdrv 100 ns after the step (mV)        +30.4, -17.5     +35.0, -19.9
vdrv, largest (mV)                     +48.2, -43.6     +49.2, -46.5
vbn, largest (uV)                      +253, -232       +263, -234
=====================================  ===============  ===============

The error is a change of the full-scale current, not an effect of the
rail. ``vbn`` comes from PMOS mirrors on vdd, so it moves with the supply,
peaks about 40 ns after the step and keeps 70 to 80 uV. The output error at
code 255 has the shape of ``vbn`` (a least-squares fit to it alone leaves
under 0.5% of the error's square, with 7.3 to 9.4 mV of output per mV of
``vbn``), and a joint fit gives the rail no weight. At code 128 the cells
on the two outputs move together and cancel, which leaves 0.02 LSB. A held
code near either end of the range therefore moves by about 0.25 LSB for
some 100 ns after a 50 mV supply step and keeps about 0.07 LSB, about
0.55% of full scale per volt.

CALDAC array
------------

Bit k is 2^k units of a 1.04u/8u source under a 0.38u/2u cascode, so the
cascode runs at about the current density of the main array's cascode. The
8 um length gives the 0.5 uA unit an area of 8 um2 and a spread of 1.6%, so
the mid-code step (bit 6 against bits 0 to 5) has a sigma of 0.14 to 0.19
code over the corners (100 copies a run), inside 0.25 code. Equal unit
widths keep the binary ratio free of narrow-width error.

The schematic gives each bit one source instance and one cascode instance
with m = 2^k, as for the main array, and the 53 dummies one instance of each
with m=53. The kit scales the mismatch of an instance by 1/sqrt(m), so a bit
draws the spread of its units summed. The cascode was 0.375 um wide before
the block was drawn. The kit's Magic generator centres the diffusion on a
10 nm grid and draws it 0.38 um wide, which is outside the 1% that LVS
allows, so the schematic now gives 0.38 um.

Because the bits are longer than the units, the CALDAC step drifts against
the LSB by about 4% over the corners (0.475 uA at slow, 0.515 uA at fast).
The calibration measures and corrects in the same CALDAC codes, so the drift
cancels in the table and only moves the search range in LSB by as much.

CALDAC layout
~~~~~~~~~~~~~

``layout/caldac_array.tcl`` draws the sources with the kit's own
``sg13_hv_nmos`` generator and writes ``build/layout/caldac_array.gds``. It
is an 18 x 10 grid of sites at 13.5 um pitch, 151.2 um x 132.6 um
(20,045 um2) with its trunks. Each site holds a substrate tie, the source
and the cascode side by side, with Metal1 joining the tie to the source and
the source drain to the cascode source.

The 16 x 8 core holds the 127 units and one dummy unit, and the ring around
it 52 dummies. The script places one quadrant of 4 x 8 sites and mirrors it
about both axes, so bits 2 to 6 have their centroids at the centre of the
grid. The quadrant, from the outer row to the one beside the centre, and
from the outer column in:

=====  =====  =====  =====
tc6    tc4    tc6    tc4
tc6    tc5    tc6    tc5
tc5    tc6    tc5    tc5
tc6    tc6    tc6    tc5
tc3    tc3    tc6    tc6
tc2    tc6    tc6    tc6
tc6    tc6    tc4    tc6
tc5    tc4    tc5    centre
=====  =====  =====  =====

The order was searched with at most two bits in a row, to keep the rows
short. Under a bowl gradient (an error that grows with the square of the
distance from the centre) each bit from 2 to 6 moves by 0.22 to 0.81 times
the error of one unit at the mean distance of the units, so the bowl enters
every bit error with less than one unit's weight. The four centre sites
hold bit 1 on one diagonal and bit 0 and the dummy unit on the other. A
single unit cannot sit on the centre of an even grid, so bit 0 is 6.75 um
off it in x and 4.2 um in y. The devices sit at the bottom of their rows,
so the rows below the centre and their mirrors above it are given the same
heights in reverse order, which keeps the devices symmetric in y. The
script stops if any bit from 1 to 6 has its centroid off the centre of the
sites. The dummies have their gates on their sources in Metal1 and every
terminal on ``vss``.

Each row has its gate lines (``vbn``, ``vbc``) in Metal2 below the devices,
0.9 um apart, and above the devices a ``vss`` band of 0.9 um Metal2
followed by 0.3 um Metal2 tracks for the tail and the inner node of every
bit in the row. Metal1 straps join each terminal to its track. Metal3
trunks beside the grid join each net's tracks over the rows: the gate lines
and the inner nodes on the left, the tails on the right. Two 1.2 um Metal3
``vss`` trunks run next to the grid on both sides, and every row's band runs
between them with two vias at each end. Every port is labelled on its trunk
at the top edge.

The currents below are those at tt. A bit carries 32 uA at most and the
whole block 63.5 uA, and even 64 uA in any one conductor would stay below
every limit of the SG13G2 Process Specification, section 2.15 "Maximum
Current Densities".

==================================  =========  ==========  ========  ==============
conductor                           size       current     rule      limit
==================================  =========  ==========  ========  ==============
Metal1 strap of a unit terminal     0.26 um    0.5 uA      IMAXM1    0.36 mA
contact, source terminal            3          0.17 uA     JMAXCNT   0.3 mA each
contact, cascode terminal           1          0.5 uA      JMAXCNT   0.3 mA
Via1 of a unit strap                1          0.5 uA      JMAXVIA1  0.4 mA
Metal2 tail track of a row          0.3 um     4 uA        IMAXM2    0.6 mA
Metal2 ``vss`` band of a row        0.9 um     4 uA        JMAXM2    1.8 mA
Via2, tail track to trunk           1          4 uA        JMAXVIA2  0.4 mA
Via2, ``vss`` band to trunk         2 a side   4 uA        JMAXVIA2  0.4 mA each
Metal3 tail trunk of tc6            0.3 um     32 uA       IMAXM3    0.6 mA
Metal3 ``vss`` trunk                1.2 um     63.5 uA     JMAXM3    2.4 mA
==================================  =========  ==========  ========  ==============

.. image:: ../plots/caldac_array_layout.png

The extraction holds 2.07 pF of wiring. The tails carry 14 fF (tc0) to
390 fF (tc6) and the inner nodes 13 to 386 fF, against the 15 fF a tail
that the schematic used to estimate. ``vbn`` carries 0.68 pF and ``vbc``
0.31 pF, of which 0.14 pF lies between them.

The gate lines were first drawn 0.3 um apart, as in the cell array, which
put 0.34 pF between ``vbn`` and ``vbc``, and the step testbench's
feedthrough rose from 0.05 to 0.11 LSB at tt. The figure is a drift of the
held output, because 1.8 us after the supply ramp ``vbc`` is still rising
by a few millivolts over each hold and ``vbn`` follows it through the
reference cascode. Extra load on ``vbc``, and most of all between ``vbc``
and ``vbn``, slows that settling. A ``vss`` line between the gate lines cut
the coupling to 0.04 pF but put 0.45 pF on ``vbc``, and the feedthrough
stayed at 0.10 to 0.11 LSB. With the gate lines 0.9 um apart and no shield
it is 0.084 and 0.089 LSB at seeds 1 and 2 (0.048 and 0.050 LSB on the schematic CALDAC).
The whole-circuit testbench takes its steps about 16 us after the ramp and
has not been rerun on the drawn CALDAC.

Sign-off of the CALDAC
~~~~~~~~~~~~~~~~~~~~~~

``signoff/caldac_array.toml`` judges the drawn sources alone, on Magic's
extraction with wire resistance, at the project's tt, slow and fast
corners. Its testbench, ``benches/caldac_array.sp``, builds the reference
branch of the bias cell from kit devices, fed with 40 uA and 10 uA as in
the cell array's testbench, holds every tail at 1.3 V and writes the seven
bit currents. ``benches/caldac_array_post.py`` fits one unit current to all
bits by least squares (bit k weighs 2^k) and prints each bit's difference
from its weight in codes of that unit. The row ``bit_error`` holds the
largest of them to 0.5 code, because a bit further off makes the step of
the calibration search non-monotonic. The bias fixture gives a unit of
0.492 uA at tt.

The testbench simulates the RC extraction, whose devices are numbered as in
the unmerged capacitance-only extraction, so the build writes its
bulk-network lines from that netlist.

=======================================  ==============  ==============  ==============
figure                                   tt              slow            fast
=======================================  ==============  ==============  ==============
largest bit error (code), seeds 1, 2     0.060, 0.023    0.063, 0.026    0.055, 0.020
unit current (uA), seeds 1, 2            0.489, 0.490    0.471, 0.472    0.505, 0.506
=======================================  ==============  ==============  ==============

Over 20 seeds at tt the largest bit error lies between 0.023 and 0.153
code, with a sigma of 0.017 code on bit 0 and 0.077 code on bit 5, so the
limit holds about three times the worst seed. Without mismatch the
extracted bits lie 0.08% below the schematic's (0.49232 against 0.49276 uA
a unit at tt) and keep their ratios to 0.0001 code.

The model testbench takes the merged CALDAC and gives a CALDAC LSB of
0.4967 and 0.4981 uA at tt (0.4955 and 0.4982 uA on the schematic) and a
unit spread of 1.91 and 2.06% (1.46 and 1.37%), from 12 copies a run. The
schematic drew its bits as one device with summed width, and the drawn
units give the larger spread that the CALDAC's own testbench sees.

Load resistors
--------------

Each load is an rppd of 3 um width with its body on vss, drawn as two series
segments of 5.52 um, 1.00 kOhm at tt. The schematic carries the two segments
of each load, so that LVS compares them one by one. The segments are shorter
than half the former 11.31 um because each one brings its own two heads.
The pair sigma is 0.34 to 0.42% from 200 pairs at each of two seeds of the
single-segment loads, and 0.43% over 20 seeds of the drawn pair (below). The
output line capacitance is left to the top level, which adds it once.

Load layout
-----------

``layout/rload.tcl`` places six segments from the kit's ``rppd`` generator
in one row at 4 um pitch (``make layout``):

=====  =====  =====  =====  =====  =====
dummy  outp   outn   outn   outp   dummy
=====  =====  =====  =====  =====  =====

So both loads share one centroid, and each sees the same neighbours. The
first segment of each load takes vdd at its top head and the second one
gives the output. At the bottom the two segments of a load join on Metal2
through one via array at each head. The outn link is short and high, and
the outp link passes below it, so both links have the same vias and
contacts. Without mismatch the links leave the loads 0.4 Ohm apart (0.04%)
in the RC extraction. A p+ substrate tie runs down each side and a Metal1
line below the row joins the two. Both heads of each dummy are tied to it.
The segments have bar contacts off (``bar 0``, CntB.h1), and
``scripts/extblock.py`` adds EXTBlock (Rppd.d), which Magic does not write.
The block is 25.7 um by 12.4 um (318 um2).

.. image:: ../plots/rload_layout.png

A load carries up to 1.02 mA, at code 0 or 255. The limits below are those
of the SG13G2 Process Specification, section 2.15 "Maximum Current
Densities" and its rppd table (11 years at 105 C).

==========  ==================  ==========================================  ===========
rule        limit               narrowest place in the load's path          at 1.02 mA
==========  ==================  ==========================================  ===========
IMRPPD      1.2 mA/um of width  segment body, 3 um                          0.34 mA/um
JMAXM1      1 mA/um             head and tab, 2.96 um                       0.34 mA/um
JMAXM2      2 mA/um             outn link, 1.5 um                           0.68 mA/um
JMAXCNT     0.3 mA a contact    8 contacts a head                           0.13 mA
JMAXVIA1    0.4 mA a via        12 vias an array                            0.09 mA
==========  ==================  ==========================================  ===========

The loads have their own configuration, ``signoff/rload.toml``, which runs
DRC, LVS and an extraction with wire resistance (``parasitics = "rc"``),
because the wires carry the full output current. Its row holds the mismatch
of the pair, abs(Rp - Rn) over their mean, with 0.5 mA in each load
(``benches/rload.sp``), to 1.5%. That is 3 sigma of the 0.5% pair budget at
each fixed seed, which keeps the load mismatch within its share of the
calibration range. Over 20 seeds at tt the signed mismatch had a mean of
0.12% and a sigma of 0.43%, and its magnitude was at most 0.95%.

=======================  ================  ================  ================
figure (seeds 1, 2)      tt                slow              fast
=======================  ================  ================  ================
Rp (Ohm)                 1004.2, 1007.8    1092.1, 1096.0    919.3, 922.6
Rn (Ohm)                 1009.8, 1004.9    1098.2, 1092.8    924.4, 919.8
mismatch (%)             0.555, 0.294      0.560, 0.291      0.550, 0.297
=======================  ================  ================  ================

The whole-circuit runs simulate the capacitance-only extraction of the
loads. Its resistors are renumbered, so the dac testbench reads each load's
current at its ports: the voltage across the load over its resistance,
which is measured in the same run as the mean voltage across it over the
sum of the drain currents of the switches on that output at code 128.
Note that this makes the model's current balance zero by construction at
that code. In a dac run at tt without mismatch both loads measured
999.664 Ohm at 0.544 mA, and an operating point of the same extracted loads
alone at 0.51 mA gives 999.666 Ohm.
``tests/test_probes.py`` checks that every probe of every testbench names a
device of the netlists that the sign-off simulates.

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

Schematic, array testbench through ``signoff sim`` at fixed seeds 1 and 2,
with the array lumped per cell and the ``vbc`` branch at 10 uA.

======================================  ==============  ==============  ==============
figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
vbn (V)                                 0.885, 0.886    0.963, 0.964    0.798, 0.799
vbc (V)                                 1.396, 1.391    1.425, 1.421    1.381, 1.376
vdrv idle (V)                           2.653, 2.669    2.271, 2.286    3.032, 3.047
bias current with iref (uA)             94.0, 93.3      93.0, 92.3      95.0, 94.4
rout of a unit at 1.1 V (MOhm)          468, 444        417, 410        505, 479
rout of a unit at 5 MHz (MOhm)          6.8             6.4             7.1
pre-trim INL (LSB)                      0.282, 0.334    0.300, 0.368    0.260, 0.290
pre-trim DNL (LSB)                      0.172, 0.164    0.186, 0.176    0.153, 0.149
CALDAC step (uA)                        0.495, 0.498    0.474, 0.478    0.513, 0.517
======================================  ==============  ==============  ==============

The ``vdrv`` and bias current rows are from the bias cell with the replica
rail. With the rail one follower Vgs below vdd they were 2.713, 2.299 and
3.148 V and 96 to 97.4 uA. Over 20 seeds at tt the pre-trim INL lies
between 0.16 and 0.55 LSB (the sign-off run). The unit spread of 1.9% and the least tail voltage (0.84 V at
tt, 0.78 V at slow, 0.94 V at fast, with 0.15 V above Vdsat on every source
and cascode) come from scratch decks run before the lumping, and are not
project testbenches yet.

The 5 MHz figure is set by the tail capacitance of about 75 fF a unary cell,
so it is printed and not held to 300 MOhm.

The same testbench on the drawn array, with its merged extraction in place
of the schematic, at the same seeds:

======================================  ==============  ==============  ==============
figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
rout of a unit at 1.1 V (MOhm)          471, 462        424, 412        510, 493
rout of a unit at 5 MHz (MOhm)          5.4             5.4             5.4
pre-trim INL (LSB)                      0.340, 0.373    0.369, 0.399    0.304, 0.342
pre-trim DNL (LSB)                      0.170, 0.141    0.184, 0.153    0.153, 0.125
======================================  ==============  ==============  ==============

Without mismatch the cell currents agree with the schematic's to the last
printed digit (64.003 uA a unary cell at tt), and so does the unit output
resistance (457 MOhm at tt). A seed draws other values on the extracted
netlist, because its devices are parsed in another order, so the figures at
one seed differ by the spread alone. Over 20 seeds at tt this testbench
gave a pre-trim INL between 0.18 and 0.37 LSB. The 5 MHz figure falls from 6.8 to 5.4 MOhm
because the drawn tails carry more than the 40 fF estimated.

The array's own configuration (``signoff/cell_array.toml``) judges the
drawn array alone, so its testbench, ``benches/cell_array.sp``, has no bias
cell in it. The reference branch of the bias cell (``Mreference`` under
``Mreference_cascode``, and the ``Mcascode_bias`` diode) is built from kit
devices in the testbench and fed with 40 uA and 10 uA from its current
sources. A unary cell then carries about 62.9 uA at tt on the
capacitance-only netlist instead of the 64 uA that it carries under the
bias cell. The difference has not been traced, and it does not matter for
the INL or the output resistance.

This configuration simulates signoff's own RC extraction of the drawn array
(``parasitics = "rc"``), unit by unit, and not the merged capacitance-only
netlist of the whole-circuit runs. The bulk networks of its 651 HV devices
are switched off as in every other bench; the Makefile writes those lines
from the capacitance-only extraction before merging, whose devices carry the
same names. Cell currents at tt without mismatch, in uA:

======================================  ==============  ==============
netlist                                 unary cell      tb0
======================================  ==============  ==============
capacitance only, merged                62.869          3.929
RC, first layout                        60.58 to 60.61  3.786
RC, source mesh                         62.74 to 62.75  3.922
======================================  ==============  ==============

The wiring took 3.6% from every cell before the mesh and takes 0.2% now.
The unit output resistance at tt without mismatch is 477 MOhm on the
capacitance-only netlist, 487 MOhm on the RC extraction of the first layout
and 483 MOhm now.

The own row ``unit_current`` holds that loss. The deck writes the current of
its reference branch and its width in units (25.14 um over a unit's 2.5 um,
at a unit's length), and ``benches/array_post.py --reference`` prints the
mean current of the 256 units against the reference's current a unit, less
one, in percent. On the capacitance-only netlist, with no wiring resistance,
that figure is -1.2% at tt, -0.4% at slow and -1.8% at fast without
mismatch, and over 20 seeds at tt it spreads by 0.59% a seed (-2.37 to
-0.03%), which is the reference's own spread: the 256 units average theirs
away. The limits, -3.6% and +1.4%, are those offsets widened by three times
that spread, so that what lies below them is the drop on the source wiring.
At seeds 1 and 2:

======================================  ==============  ==============  ==============
unit_current (%)                        tt              slow            fast
======================================  ==============  ==============  ==============
capacitance only, merged                -1.81, -1.59    -1.01, -0.77    -2.33, -2.13
RC, first layout                        -5.47, -5.23    -5.07, -4.82    -5.57, -5.35
RC, source mesh                         -2.12, -1.87    -1.35, -1.09    -2.62, -2.39
======================================  ==============  ==============  ==============

The first layout fails the row at all six runs and the mesh passes with
0.98% to spare. In the sign-off run of the mesh (``signoff run
signoff/cell_array.toml``, SIGNOFF PASS in 178 s: DRC and LVS in seconds,
the rows in 130 s and the two planted faults in 47 s) the pre-trim INL lay
between 0.16 and 0.45 LSB over 20 seeds at tt (0.18 to 0.44 LSB on the RC
extraction of the first layout), and the unit output resistance was 440.1
and 420.6 MOhm at slow (436.7 and 437.4 MOhm on the first layout). Since
every unit now draws its own mismatch, the seeds draw other values than on
the merged netlist.

Planted faults
--------------

``tests/faults/cascode_gate_on_source_gate.patch`` ties the cascode gates of
the array to ``vbn`` in the layout script and in the schematic alike, so the
drawn array still matches its schematic and the fault reaches every bench
that simulates the extraction. The cascodes then sit in series with the
sources as one long device, and the unit output resistance at slow falls
from about 0.42 GOhm to 18 MOhm, which fails the ``rout`` row.
``tests/faults/drain_strap_left_out.patch`` leaves out the tail strap of one
unit of tu0 (grid row 3, column 5), which the array's LVS must catch. Both
faults rebuild the GDS, which is what the sign-off extracts, and the second
also the schematic's netlist.
