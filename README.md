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

The figures below come from one `bash .ci/run` in a clean clone (53 minutes
on 8 cores), which ended in `SIGNOFF PASS` for all four configurations. The
datasheet (`doc/datasheet.rst`) gives them with the run and the netlist of
each, its plots and the model's predictions over many samples. The
current-cell array, the CALDAC sources and the output loads are drawn in
Magic. The whole-circuit and block testbenches of `signoff/azocaldac.toml`
simulate the array and the CALDAC from merged capacitance-only extractions
(the units of each cell or bit as one device with m) and the loads from
signoff's capacitance-only extraction. Every other analog block is simulated
from its schematic with estimated wire loads. Where two values are given
they are mismatch seeds 1 and 2.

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
| INL after calibration | ≤ 0.5 LSB | 0.076, 0.185 | 0.148, 0.231 | 0.114, 0.165 |
| DNL after calibration | ≤ 0.5 LSB | 0.123, 0.110 | 0.140, 0.128 | 0.151, 0.098 |
| calibration time | ≤ 240 cycles of 25 MHz | 212.7 | 212.7 | 212.7 |
| SFDR, bin 13 of 128, worst quantization phase | ≥ 52 dB (tt), ≥ 48 dB | 56.95, 56.48 | 57.05, 56.62 | 57.14, 56.65 |
| full-scale step settling to 0.5 LSB, from leaving the old level's band | ≤ 12 ns | 8.69, 8.66 | 9.38, 9.34 | 8.11, 8.02 |
| the same from the falling `clk` edge at the pin (printed) | | 9.81, 9.78 | 10.75, 10.69 | 9.13, 9.04 |
| clock feedthrough of a held step code | ≤ 0.1 LSB | 0.024, 0.024 | 0.023, 0.020 | 0.030, 0.030 |
| power at 3.3 V, 50 MS/s, full-scale tone | ≤ 10 mW | 4.52, 4.55 | | |
| full-scale current | 969 to 1071 uA (tt), 918 to 1122 uA | 1015.5, 1013.2 | 1017.6, 1014.8 | 1013.3, 1011.6 |
| cal_err | 0 | 0, 0 | 0, 0 | 0, 0 |
| unit Rout at the lowest output | ≥ 300 MOhm | | 421.0, 412.8 | |
| comparator offset | within ±12 mV | −3.30, −0.15 | −2.90, −0.29 | −4.10, −0.48 |
| comparator decision at 0.25 mV | ≤ 5 ns | 1.25, 1.27 | 2.03, 2.07 | 1.03, 1.04 |
| switch saturation margin at codes 0 and 255 | ≥ 0 mV | 383, 387 | 442, 446 | 303, 308 |
| the same at ff, 3.0 V, 105 C, wcs passives, vdig 1.08 V | ≥ 0 mV | | | 135, 135 |
| vdrv droop after a full-scale step | ≤ 10 mV | 7.04, 7.07 | 5.98, 6.01 | 8.53, 8.59 |
| wrong calibration decisions after a 16-code trial step, input 1/4 code beyond the threshold | 0 | | 0, 0 | |
| the same at ss, 3.0 V, 105 C, wcs passives, vdig 1.08 V | 0 | | 0, 0 | |
| smallest residual that still decides right (printed), slow and the same point (code) | | | 0.148, 0.148; 0.133, 0.141 | |
| largest spur of the dynamic error, tone in bin 83 of 256, no mismatch | ≤ −56 dBc | −67.9 | | |
| driver latches unwritten at vdig 1.0 V, ss and sf, 3.6 V, −40 C, 20 seeds each | 0 | | 0 (40 runs) | |
| logic bench failures, unknowns after reset | 0 | 0, 0 | | |
| model INL against the transistors, same run | ≤ 0.15 LSB | 0.006, 0.014 | 0.007, 0.014 | 0.008, 0.016 |
| model unit Rout, from its block testbench | ≥ 300 MOhm | | 431.1, 423.6 | |
| model SFDR near fs/3, worst of 1,000 samples (stretch) | ≥ 58 dB | 57.5, 56.7 | 57.4, 58.1 | 54.4, 55.2 |
| logic setup and hold slack at slow and fast, routed | ≥ 0 ns | 5.784, 0.123 | | |
| logic routing, DRC and antenna violations | 0 | 0 | | |
| logic power at 50 MHz, routed, tone activity | | 0.894 mW | | |
| analog and logic power together (goal) | ≤ 10 mW | 5.44 | | |

Each drawn block has its own configuration of kind analog, which checks DRC
with the kit's KLayout deck and LVS, simulates signoff's extraction with
wire resistance, and holds one row on that block alone. In the same CI run:

| block | size | own row | limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| current-cell array (`signoff/cell_array.toml`) | 186.3 × 147.7 um, 27,517 um² | mean unit current against the reference branch | −3.6 to 1.4% | −2.12, −1.87 | −1.35, −1.09 | −2.62, −2.39 |
| CALDAC sources (`signoff/caldac_array.toml`) | 151.2 × 132.6 um, 20,045 um² | largest bit-weight error | ≤ 0.5 code | 0.060, 0.023 | 0.063, 0.026 | 0.055, 0.020 |
| output loads (`signoff/rload.toml`) | 25.7 × 12.4 um, 318 um² | mismatch of the pair at 0.5 mA | ≤ 1.5% | 0.555, 0.294 | 0.560, 0.291 | 0.550, 0.297 |

The array also gives an INL before trim of 0.16 to 0.45 LSB over 20 seeds at
tt on its RC extraction (stretch row) and a unit Rout of 440.1 and 420.6 MOhm
at slow. Its sources return through a mesh of Metal2 rows, Metal3 column
straps and two Metal3 bars, which keeps every source within 0.33 mV of the
port at full scale, where the first layout's single trunk left every cell
3.6% low on the RC extraction (`doc/blocks/current_path.rst`). The unary
cells are assigned to row pairs against a bowl gradient, and `make gradient`
prints the placement's INL before trim for 1% gradients: 0.0003 LSB for a
line in x, y or at 45 degrees and 0.052 LSB for a bowl (0.188 LSB for the
first order). The array's and the CALDAC's testbenches bias each block
from a reference branch of the bias cell built in the testbench. Layout
plots of the three blocks are in `doc/plots/`.

The full-scale step testbench takes its steps 2 us after the supply ramp,
after the start-up time that the IP asks for. The rail's droop at 3.6 V and
105 C was 9.8 mV there with 54 pF on `vdrv`, so the rail's gate capacitance
now fills the footprint of its MIM (62 pF), and `make box-step` finds at
most 8.58 mV over the specification's box (`doc/crossings.rst`). The same
run reads the clock feedthrough from one clock period after each step to
the end of the hold, as its row defines, and finds at most 0.039 LSB. The
tail after a step follows `vbn`, which the switching kicks by about 0.4 mV,
and not the driver rail.

The trial testbench measures the settling margin of one calibration
decision: the largest trial step of a search (16 codes) one way, with the
input resting 1/4 code beyond the comparator's threshold the other way,
decided at the latch's usual edge. Its own row asks for no wrong decision at
slow and at ss, 3.0 V, 105 C, wcs passives and vdig 1.08 V, where the
drivers switch latest. The worst trial still decides right at 0.148 code
(`doc/blocks/drivers_comparator.rst`), so the decision instant stays on the
rising edge. The whole circuit at that point met every row at
seeds 1 and 2 (INL after calibration 0.148 and 0.238 LSB,
`doc/crossings.rst`).

The spectrum testbench separates the output's dynamic error from its
static levels: a staircase in the same run gives every code's level, and a
full-scale tone of 256 samples is compared with those levels passed through
a fitted one-pole response with delay. The largest spur of that error is an
own row at tt (tone near fs/3). `make spectrum-sweep` runs five tones from
1 to 22 MHz and plots the spur against frequency (-67.1 to -71.8 dBc, tt,
no mismatch, `doc/spectrum.rst`), beside the SFDR as sampled, which the
8-bit quantizer holds at 61.9 dB for every such tone.

At tt and slow the driver rail sits one follower Vgs below vdd and the
sources' bias lines come from mirrors on vdd, so a supply step reaches the
output. `make supply-step` steps vdd by 50 mV under held codes: code 255
moves by up to 0.255 LSB at tt and 0.288 LSB at slow and keeps about
0.07 LSB, and code 128 moves by 0.02 LSB (schematic with the drawn array,
CALDAC and loads, no mismatch, `doc/blocks/current_path.rst`).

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

The whole-circuit run has 813 MOS devices (811 before the CALDAC was drawn,
910 before the drivers were made leaner, `doc/run_time.rst`). ngspice
reports the analysis time of a run, which is its elapsed time on one thread.
In the CI run above, which ran at most eight simulations at a time on the 8
cores, the dac runs took 1,542 and 1,544 s at tt, 1,487 and 1,510 s at
slow, and 1,547 and 1,520 s at fast (seeds 1 and 2). The same netlists took
1,549 to 1,655 s in the CI run before, and the revision before the drawn
CALDAC (811 devices) took 1,386 to 1,437 s in eight runs side by side, so
these figures vary by about 20% from one occasion to the next. The trial
testbench took 1,064 to 1,148 s a run and the spectrum testbench 1,098 s in
the same CI run. signoff started them after the whole-circuit runs, so they
lengthen CI by about 20 minutes. Cuts of the deck with the drawn blocks'
capacitors or the drawn loads taken out ran as fast as the full deck
(`doc/run_time.rst`). The slow run is within the aim of 45 minutes there.
A later clean-clone CI of the same design on another host with 8 cores ran
every testbench about 2.1 times slower: the dac runs took 3,062 to 3,305 s
(slow 3,062 and 3,117 s, over the aim of 45 minutes), three of the four trial
runs 2,279 to 2,386 s, the spectrum run 2,065 s and the step runs 501 to
585 s, and the whole `.ci/run` 106 minutes. The fourth trial run (slow, seed
2) reached the trial testbench's time limit, then 40 minutes, which is now
60. The clean-clone CI with that limit, on another host with 8 cores and again
at most eight simulations at a time, took 57 minutes: the dac runs 1,515 to
1,603 s, the trial runs 1,256 to 1,335 s, the spectrum run 1,235 s and the
step runs 252 to 303 s. A step testbench run takes about 5 minutes (258 to
276 s in CI), a model testbench run about 15 s, a write testbench run under
a minute, and the logic's flow 7 minutes on two threads. The configurations
of the three drawn blocks take 3 minutes (array, with its faults) and under
a minute each (CALDAC, loads).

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
lowest vdig at which every driver writes), `make crossings` (each block's
shortest testbench at the crossings of the specification's ranges, both
seeds of a run side by side), `make box` (the switch and write testbenches
at every extreme of the box, about 40 minutes on 8 cores), `make box-step` (the step
testbench at the same extremes), `make spectrum-sweep` (the spectrum
testbench at five tones and its plot) and `make supply-step` (held codes
against 50 mV supply steps at tt and slow). Run each on an otherwise idle
machine. `make spectrum` runs the spectrum testbench once at tt.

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
