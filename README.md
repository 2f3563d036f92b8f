# azocaldac

azocaldac is an 8-bit, 50 MS/s segmented current-steering DAC for IHP SG13G2.
Its analog blocks are sg13_hv devices on a 3.3 V supply, and its logic is
SystemVerilog for sg13g2_stdcell at 1.2 V. The 255 LSB of current (4 uA each)
are split into 15 unary cells of 16 LSB and a binary segment of 1, 2, 4 and
8 LSB. At every power-up the logic measures each unary cell against a 16 LSB
reference with the on-chip comparator and writes a 16-entry table of signed
corrections. In operation the four MSBs of each sample select a table entry,
and a 7-bit calibration DAC (CALDAC, 1/8 LSB a code) adds it to the outputs on
the same clock edge as the main switches.

```
 iref ─► bias ──vbn,vbc─────────────────┬────────────────┐
          └──vdrv (tracks low output)──┐│                │
                                       ▼▼                ▼
 data[7:0] ─► logic ──u,b,sp──► swdrv ×20 ─► cell_array (256 units, dummy ring)
 clk ──────►  │  ▲   ──cal───► swdrv ×7  ─► caldac_array (0.5 uA .. 32 uA)
 rst_n ─────► │  │                             │ outp, outn
              │  └── latch ◄── preamp ◄────────┤
              │                                ▼
              └──► cal_done, cal_err      rload (2 × 1 kΩ rppd to vdd), 1 pF each
 clk ─► clkbuf (1.2 V to 3.3 V, ck and ckb) ─► the 27 driver latches and the latch
```

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply and return of the output loads |
| vdig | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | | |
| iref | input | vdd | 10 uA reference current into the bias generator |
| clk | input | vdig | 50 MHz sample clock |
| rst_n | input | vdig | low resets the logic, and calibration starts when it rises; it must stay low for 2 us after vdd reaches 90% |
| data[7:0] | input | vdig | sample code, offset binary, taken on the rising clk edge |
| cal_done | output | vdig | high once the table is written |
| cal_err | output | vdig | a search ended on a rail or a running sum saturated |
| outp, outn | output | vdd | differential current outputs with on-chip 1 kΩ loads, each driving 1 pF |

V(outn) − V(outp) rises with the code. One LSB moves 4 uA from outn to outp.

## Results

The figures below come from one `bash .ci/run` in a clean clone of this
revision's circuits (85 minutes on 8 cores, see below), which ended in
`SIGNOFF PASS` for both configurations. The datasheet (`doc/datasheet.rst`)
gives them with the run and the netlist of each, its plots and the model's
predictions over many samples. Every analog block is simulated from its
schematic with estimated wire loads, except the current-cell array, which is
drawn in Magic and simulated as extracted (capacitance only, the units of
each cell merged). Where two values are given they are mismatch seeds 1 and
2.

Every figure is simulated with the bulk and well resistor network of the
kit's HV devices switched off (`rbulko`, `rwello`, `rjunso` and `rjundo` at
zero in every HV device, by altermod lines that the build writes). With that
network on, Newton runs the devices' inner bulk nodes to kilovolts at a fast
regenerative event, and the slow and fast runs stopped on a timestep too
small (`doc/failures.rst`). On the first circuit (schematic array, the same
seeds), a dac testbench run at tt with the network off differed from the
first sign-off run, which had it on, by at most 0.01 LSB in INL after
calibration, 0.2 dB in SFDR, 0.5 uA in full-scale current and 0.01 mW in
power.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| INL after calibration | ≤ 0.5 LSB | 0.150, 0.149 | 0.143, 0.103 | 0.204, 0.182 |
| DNL after calibration | ≤ 0.5 LSB | 0.121, 0.080 | 0.172, 0.084 | 0.152, 0.084 |
| calibration time | ≤ 240 cycles of 25 MHz | 212.7 | 212.7 | 212.7 |
| SFDR, bin 13 of 128, worst quantization phase | ≥ 52 dB (tt), ≥ 48 dB | 56.98, 56.94 | 56.97, 56.68 | 56.80, 56.81 |
| full-scale step settling to 0.5 LSB | ≤ 12 ns | 8.20, 8.22 | 9.00, 9.03 | 7.45, 7.48 |
| clock feedthrough of a held step code | ≤ 0.1 LSB | 0.024, 0.024 | 0.020, 0.020 | 0.029, 0.029 |
| power at 3.3 V, 50 MS/s, full-scale tone | ≤ 10 mW | 4.52, 4.55 | | |
| full-scale current | 969 to 1071 uA (tt), 918 to 1122 uA | 1015.4, 1009.8 | 1018.5, 1014.0 | 1013.9, 1009.6 |
| cal_err | 0 | 0, 0 | 0, 0 | 0, 0 |
| unit Rout at the lowest output | ≥ 300 MOhm | | 429.8, 425.3 | |
| comparator offset | within ±12 mV | 1.32, 2.44 | 1.97, 2.95 | 0.20, 1.55 |
| comparator decision at 0.25 mV | ≤ 5 ns | 1.28, 1.27 | 2.11, 2.09 | 1.05, 1.04 |
| switch saturation margin at codes 0 and 255 | ≥ 0 mV | 370, 362 | 430, 422 | 289, 281 |
| the same at ff, 3.0 V, 105 C, wcs passives, vdig 1.08 V | ≥ 0 mV | | | 117, 105 |
| vdrv droop after a full-scale step | ≤ 10 mV | 7.15, 7.15 | 6.06, 6.09 | 8.55, 8.58 |
| driver latches unwritten at vdig 1.0 V, ss and sf, 3.6 V, −40 C, 20 seeds each | 0 | | 0 (40 runs) | |
| logic bench failures, unknowns after reset | 0 | 0, 0 | | |
| model INL against the transistors, same run | ≤ 0.15 LSB | 0.005, 0.005 | 0.005, 0.005 | 0.007, 0.007 |
| model unit Rout, from its block testbench | ≥ 300 MOhm | | 427.0, 420.4 | |
| model SFDR near fs/3, worst of 1,000 samples (stretch) | ≥ 58 dB | 57.2, 56.2 | 56.6, 57.9 | 54.4, 55.5 |
| logic setup and hold slack at slow and fast, routed | ≥ 0 ns | 5.784, 0.123 | | |
| logic routing, DRC and antenna violations | 0 | 0 | | |
| logic power at 50 MHz, routed, tone activity | | 0.894 mW | | |
| analog and logic power together (goal) | ≤ 10 mW | 5.45 | | |

The array's own configuration (`signoff/cell_array.toml`) passes DRC and
LVS on the drawn array (187.3 by 146.4 um, 27,415 um²) and gives an INL before
trim of 0.15 to 0.44 LSB over 20 seeds at tt (stretch row), with the unit
Rout at 428.7 and 428.5 MOhm at slow, in the same CI run. Its testbench biases the array from the
reference branch of the bias cell, built in the testbench.

The output loads were drawn after that run, as an interdigitated pair of
rppd segments with dummies (25.7 by 12.4 um). Their own configuration
(`signoff/rload.toml`) passes DRC and LVS and holds the mismatch of the pair
to 1.5% on an extraction with wire resistance, and every testbench now
simulates them as extracted (`doc/blocks/current_path.rst`).

The CALDAC sources are drawn too, as a common-centroid block of 128 units
in a ring of dummies (151.2 by 132.6 um, 20,045 um²). Their own
configuration (`signoff/caldac_array.toml`) passes DRC and LVS and holds
the largest bit error, against a least-squares fit of all seven bits, to
0.5 code on the RC extraction. It was 0.020 to 0.063 code at seeds 1 and 2
of tt, slow and fast, and 0.023 to 0.153 code over 20 seeds at tt. The
whole-circuit and model testbenches take the drawn CALDAC merged per bit.
The figures in the table above were taken before the CALDAC was drawn.

The SFDR tone runs at the phase where an ideal 8-bit quantizer is worst
(56.3 dB), so the measured figure carries the largest quantization spur of any
phase of that tone. The power row covers vdd and vdig on transistors. The
logic, which is co-simulated there, has its power from the routed netlist in
the flow testbench, and a goal bounds the sum. Settling is followed to the
end of each held code, and the clock feedthrough is the largest excursion of
a held step code from one clock period after the step to the end of its hold.

The switch drivers write through a ratioed master whose pull-downs have
only vdig of gate drive, so their weakest point is slow or sf devices at
3.6 V and −40 C. The own row `write` runs all 27 drivers and both enable
shifters there at vdig 1.0 V over 20 seeds, and `make write-vdig` finds that
every latch still writes at 0.87 V over 20 seeds at both points. The switch
gates swing to `vdrv`, which the bias cell sets from a replica of the lowest
output, so the on switches keep their saturation margin where a fixed drop
below vdd lost it (fast, 3.0 V, 105 C, high resistors). That point is an own
corner of the saturation row.

The model's agreement is built in the whole-circuit run: the currents of the
cells and CALDAC bits are read at their switch pairs in one held code, and
the model builds the levels from the table the logic wrote. Over 1,000
samples the model puts INL after calibration about as high as before
calibration at the 99.9th percentile, because the array matches better than
its budget and the search step is 1/8 LSB (`doc/failures.rst`, listed in
`signoff/pending`). `make sweep-model` ran the model testbench over 20
samples at each corner once. Every run gave its figures, and the preamp
offset sigma was 2.53, 2.45 and 2.61 mV rms at tt, slow and fast.

The crossings of the specification's ranges (slow devices at 3.6 V, fast
devices at 3.0 V, and each passive corner against the opposite devices, each
at both ends of vdig) and the sweep of the switch and write testbenches over
every extreme of the box are recorded in `doc/crossings.rst`.

The whole-circuit run has 811 MOS devices (910 before the drivers were made
leaner, `doc/run_time.rst`). ngspice reports the analysis time of a run,
which is its elapsed time on one thread. In the CI run above the dac runs
took 4,771 and 4,789 s at tt, 4,726 and 4,748 s at slow, and 4,769 and
4,787 s at fast (seeds 1 and 2), each with 811 MOS devices, because up to 15
other simulations shared the 8 cores for most of that time. Without mismatch, on a machine that ran about eight other simulations for
most of the time, the deck of this revision took 3,020 s at tt, and that of
the leaner drivers alone 3,429 s at slow. That misses the aim of 45 minutes at slow, which is listed in
`signoff/pending`. A model testbench run takes about 15 s, a write testbench
run under a minute, and the logic's flow 7 minutes on two threads. The whole
of `.ci/run` took 85 minutes on 8 cores with that extra load, and 69 to 73
minutes on a quiet machine before the write and droop rows were added.

The planted faults each fail their check: a preamp input device at half
width (comparator offset), the array cascode gates on the source gate line,
patched into the layout script and the schematic alike (rout, in both
configurations, and the model's own unit Rout row), one unit's drain strap
left out of the layout (LVS), and a SAR trial bit that is never cleared
(logic bench).

## Set-up and use

On a fresh machine of this kind (Debian with the IHP SG13G2 PDK under
`$PDK_ROOT`, ngspice 45, xschem, Magic, Icarus Verilog, OpenROAD-flow-scripts
under `$FLOW_HOME` and the `signoff` command), two commands do all the
set-up. Each installs the Python packages of `requirements.txt` first and
builds what it needs:

```
make dac     # the main job: the whole circuit at typical, seeds 1 and 2
make test    # the unit tests
```

`.ci/run` installs `make` and `patch`, runs `make test`, and then the
sign-off of every configuration in `signoff/`, which takes more than an
hour on 8 cores. The full-scale step of the analog top level without the
logic is `make step`, the model testbench at typical is `make model`, and
the logic's OpenROAD flow is `make flow`.
The long sweeps are `make sweep-offset` (comparator offset over 20 seeds),
`make sweep-pretrim` (the drawn array over 20 seeds), `make sweep-model`
(the model testbench over 20 samples at each corner), `make write-vdig` (the
lowest vdig at which every driver writes), `make -j4 crossings` (each
block's shortest testbench at the crossings of the specification's ranges)
and `make box` (the switch and write testbenches at every extreme of the
box, about 40 minutes on 8 cores). Run each on an otherwise idle machine.

The project needs `signoff`, the sign-off command installed on the machine.
It runs the testbenches over the corners and mismatch seeds of
`signoff/azocaldac.limits.toml` and `signoff/cell_array.limits.toml`, checks
the drawn array's DRC and LVS, and judges every figure. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, with its reason.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, cell_array, caldac_array, rload, swdrv, clkbuf, preamp, latch |
| layout/ | the Magic scripts that draw the cell array, the CALDAC sources and the output loads, and the configuration of their capacitance-only extraction |
| scripts/ | netlisting, the merged extractions, the EXTBlock of the loads, the HV bulk-network lines, the gradient figures of the array's placement, the layout plots |
| spice/ | upper levels: the analog top level and the CALDAC assembly |
| rtl/ | the logic and its co-simulation wrapper |
| flow/ | the settings and constraints of the logic's OpenROAD flow |
| benches/ | ngspice testbenches and their post-processing |
| azocaldac/ | the model, measurements (INL, DNL, SFDR, settling), the model's agreement with a run, and the testbench stimulus |
| tests/ | unit tests, logic testbenches, planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, design review, design failures, crossings and block notes |
