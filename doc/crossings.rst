Crossings
=========

The corners of the sign-off put slow devices with the low supply and cold,
and fast devices with the high supply and hot. The specification's ranges
also allow the crossings below, so the shortest testbench of each block ran
once at each of them before the corners were closed. ``make crossings`` runs
them from ``benches/crossings.toml`` (two mismatch seeds each) and leaves the
output in ``build/crossings/``. These runs are outside CI.

==============  =======  ======  ======  =========  =========
crossing        process  vdd     vdig    temp       passives
==============  =======  ======  ======  =========  =========
ss_cold_high    ss       3.6 V   1.32 V  -40 C      wcs
ff_hot_low      ff       3.0 V   1.08 V  105 C      bcs
ss_passive_bcs  ss       3.0 V   1.08 V  -40 C      bcs
ff_passive_wcs  ff       3.6 V   1.32 V  105 C      wcs
==============  =======  ======  ======  =========  =========

Results
-------

Every figure comes from the schematic with the drawn and extracted cell
array, with the HV bulk networks off, from one ``make crossings`` run on the
design as it stands in this revision. Each is the worst of seeds 1 and 2.

================================  ========  ============  ==========  ==============  ==============
figure                            limit     ss_cold_high  ff_hot_low  ss_passive_bcs  ff_passive_wcs
================================  ========  ============  ==========  ==============  ==============
unit Rout at the lowest output    300 MOhm  427           506         413             485
comparator offset (mV)            ±12       1.43          1.47        1.17            1.75
comparator decision (ns)          5         1.20          1.35        1.84            1.10
comparator noise (uV rms)                   147           192         147             189
switch saturation margin (mV)     0         491           156         634             10.6
full-scale settling (ns)          12        8.93          7.42        7.22            9.20
clock feedthrough (LSB)           0.1       0.047         0.071       0.046           0.079
vdrv droop at the step (mV)                 6.7           7.2         5.9             7.9
================================  ========  ============  ==========  ==============  ==============

The settling, feedthrough and droop figures come from the step testbench
(the analog top level without the logic), the others from the array,
comparator and switch testbenches.

Every block works at every crossing, and no figure misses its limit.

Two figures are thin at ff_passive_wcs (fast devices, 3.6 V, 105 C, high
resistors). The high load resistors set the lowest output to about 2.4 V,
while the fast follower puts ``vdrv`` at 3.15 V, only 0.45 V below the
supply. The on switches then keep only 11 to 21 mV of saturation margin at
full scale, against 213 mV at the fast corner. The clock feedthrough of a
held code reaches 0.079 LSB there, against a limit of 0.1 LSB. Neither is a
failure, and both depend on the follower's gate drive, so they are the first
figures to check once the bias cell is drawn.
