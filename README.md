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
          └──vdrv (about vdd − 0.7 V)──┐│                │
                                       ▼▼                ▼
 data[7:0] ─► logic ──u,b,sp──► swdrv ×20 ─► cell_array (256 units, dummy ring)
 clk ──────►  │  ▲   ──cal───► swdrv ×7  ─► caldac_array (0.5 uA .. 32 uA)
 rst_n ─────► │  │                             │ outp, outn
              │  └── latch ◄── preamp ◄────────┤
              │                                ▼
              └──► cal_done, cal_err      rload (2 × 1 kΩ rppd to vdd), 1 pF each
 clk ─► clkbuf (1.2 V to 3.3 V) ─► the 27 driver latches and the latch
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

All figures below come from one `signoff run signoff/azocaldac.toml` in a
clean clone, on the schematics with estimated wire loads (no layout is drawn
yet), at mismatch seeds 1 and 2. Where two values are given they are the two
seeds. "stops" means the whole-circuit transient ended on a timestep too
small before it produced the figure (see `doc/failures.rst`).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| INL after calibration | ≤ 0.5 LSB | 0.218, 0.147 | stops | stops, 0.153 |
| DNL after calibration | ≤ 0.5 LSB | 0.123, 0.102 | stops | stops, 0.101 |
| calibration time | ≤ 240 cycles of 25 MHz | 212.7 | stops | stops, 212.7 |
| SFDR, bin 13 of 128, worst quantization phase | ≥ 52 dB (tt), ≥ 48 dB | 56.5, 56.7 | stops | stops, 56.7 |
| full-scale step settling to 0.5 LSB | ≤ 12 ns | 20.05, 20.05 (missed) | stops | stops, 20.02 |
| power at 3.3 V, 50 MS/s, full-scale tone | ≤ 10 mW | 4.41, 4.42 | | |
| full-scale current | 969 to 1071 uA (tt), 918 to 1122 uA | 1011.6, 1016.4 | stops | stops, 1016.0 |
| cal_err | 0 | 0, 0 | stops | stops, 0 |
| INL before trim, worst of 20 seeds (stretch) | ≤ 0.5 LSB | 0.55 | | |
| unit Rout at the lowest output | ≥ 300 MOhm | | 410, 417 | |
| comparator offset | within ±12 mV | 0.22 to 1.75 over all corners and seeds | | |
| comparator decision at 0.25 mV | ≤ 5 ns | | 1.87 (worst) | |
| switch saturation margin at codes 0 and 255 | ≥ 0 mV | 357, 361 | stops | 228, 231 |
| logic bench failures, unknowns after reset | 0 | 0, 0 | | |

The SFDR tone runs at the phase where an ideal 8-bit quantizer is worst
(56.3 dB), so the measured figure carries the largest quantization spur of any
phase of that tone. The power figure covers vdd and vdig on transistors. The
logic, which is co-simulated, is not in it yet.

The settling figure is missed at tt. The output is inside 0.5 LSB of its new
level 12 ns after it leaves the old one, but the falling clock edge that
follows 20 ns later kicks the differential output by more than 0.5 LSB.

The whole-circuit run has 763 MOS instances. At tt one run took 2,763 s and
2,690 s of analysis time on one thread (seeds 1 and 2), and the whole sign-off
took 49 minutes on 8 cores. The slow runs stopped after 212 s and 379 s.

The planted faults (a preamp input device at half width, the array cascode
gates on the source gate line, and a SAR trial bit that is never cleared) each
fail their row.

## Set-up and use

On a fresh machine of this kind (Debian with the IHP SG13G2 PDK under
`$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and the `signoff` command),
one command sets up the machine, builds everything and runs the sign-off of
every configuration, and one runs the tests:

```
bash .ci/run
make test
```

The main job, the whole-circuit testbench at typical, is `make dac`. The
long sweeps are `make sweep-offset` (comparator offset over 20 seeds) and
`make sweep-pretrim` (array over 20 seeds).

The project needs `signoff`, the sign-off command installed on the machine.
It runs the testbenches over the corners and mismatch seeds of
`signoff/azocaldac.limits.toml` and judges every figure. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, with its reason.

## Repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, cell_array, caldac_array, rload, swdrv, clkbuf, preamp, latch |
| spice/ | upper levels: the analog top level and the CALDAC assembly |
| rtl/ | the logic and its co-simulation wrapper |
| benches/ | ngspice testbenches and their post-processing |
| azocaldac/ | measurements (INL, DNL, SFDR, settling) and the testbench stimulus |
| tests/ | unit tests, logic testbenches, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and block notes |
