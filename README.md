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

## Results

RESULTS_TABLE

## Set-up and use

On a fresh machine of this kind (Debian with the IHP SG13G2 PDK under
`$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and the `signoff` command), two
commands set up and run the design:

```
bash .ci/run          # installs packages, builds, tests, runs sign-off on every configuration
make dac              # the main job: the whole-circuit testbench at typical
```

and the tests alone run with

```
make test
```

The project needs `signoff`, the sign-off command installed on the machine.
It runs the testbenches over the corners and mismatch seeds of
`signoff/azocaldac.limits.toml` and judges every figure. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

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
