Spectrum testbench
==================

The spectrum testbench (``benches/spectrum.sp``) runs the analog top level
without the logic at tt, without mismatch. The cell array, the CALDAC
sources and the loads are simulated as drawn and extracted, and the drivers,
bias, clock buffer, preamp and latch from their schematics. Every driver
input is fed from a PWL source through 1 kOhm, as the step testbench does,
so the run holds no co-simulation and can go on longer than the dac
testbench's tone.

The bench separates two things that the dac testbench's SFDR mixes: the
static levels of the codes, which calibration corrects, and the error that
the output makes while it moves from code to code, which a static table
cannot correct. The second is what a step-indexed table would have to
correct, so it is judged alone.

Stimulus
--------

``azocaldac/spectrum.py`` writes ``benches/spectrum_data.spice``, and the
build fails if the committed file is not what it writes. The data file holds
every tone's sources under their own names. The sources of one input are in
series, and every one is at zero except that of the tone chosen by the deck
parameter ``tone_bin``, so one deck serves every tone. The tones are not
chosen by ``.if``, because ngspice expands every branch of it, so a source
named in two branches conflicts. A bin that the file
lacks leaves every input low, and the post script refuses the run.

=====================  ===================  ===========================================
phase                  time (us)            contents
=====================  ===================  ===========================================
supply ramp            0 to 1               vdd, vdig and the 10 uA reference
clock                  from 1.31            50 MHz, the drivers take a code on the
                                            falling edge 10 ns after its launch
staircase              3.01 to 4.85         codes 0 to 15 and both codes of every
                                            unary carry, two cycles each
lead-in                4.85 to 4.93         the tone's last four samples
tone                   4.93 to 10.05        256 samples, bin ``tone_bin``, phase pi/256
=====================  ===================  ===========================================

The codes are applied as the logic applies them in operation: the unary
cells as a thermometer of the four MSBs, the binary cells from the four LSBs,
the spare on ``outn``, and the CALDAC at 64 plus an entry indexed by the
number of unary cells on. The entries are a fixed table that straddles zero
(0, 1, -1, 1, 0, -1, 1, 0, -2, 1, 0, -1, 0, -2, 0, 1), so the CALDAC's carry
from 64 to 63, where all seven of its bits switch, occurs during the tone as
it does with a calibrated table. A CALDAC held at 64 would hide it. The post
script counts the switchings of the CALDAC's top bit in the tone and fails a
run without any.

The largest time step is 0.2 ns over the whole run. The deck parameter
``tmax_scale`` scales it for the convergence check below.

Method
------

``azocaldac/dynamic.py`` measures the run, with the spectrum code of the
dac testbench.

* Static levels: the output averaged over the last 10 ns of each staircase
  code gives all 256 levels by superposition, as in the dac testbench.
* As sampled: the output 19.5 ns after each falling clock edge that switches
  a sample, ahead of the next edge's clock-to-output delay. Its SFDR is
  searched over bins 1 to 128 of the 256 samples and printed beside the
  ideal 8-bit quantizer's SFDR of the same codes (61.93 dB at every odd bin
  at this phase).
* Dynamic error: the static levels of the code sequence, from the last
  staircase level through the lead-in and the record, are passed through a
  one-pole response with a delay after each switching edge. Its time
  constant and delay are fitted by least squares to the output resampled at
  16 points a sample over exactly the 256 samples. The error is the output
  less that response over the same points, and its spectrum is taken
  relative to the output's tone. The largest spur of the error in bins 1 to
  128, the tone's bin left out, is ``dynamic_spur_dbc``. The error's
  component at the tone's bin is printed apart as ``dynamic_carrier_dbc``,
  because the part of the edge that a one-pole cannot follow is proportional
  to the step and lands there, as does any gain difference between the
  staircase and the tone.

``benches/spectrum_post.py`` prints these figures with the fitted ``tau_ns``
and ``delay_ns``, the LSB, the rms of the error and the run's CPU time.

Results
-------

Every figure below comes from transistor simulation: the array, the CALDAC
sources and the loads as drawn and extracted, the rest from schematics, at
tt without mismatch. The five tones are one ``make spectrum-sweep`` run
(``signoff sim signoff/azocaldac.toml spectrum --corner tt --at
tone_bin=5,27,53,83,113``, two runs at a time), which also writes the table
to ``build/spectrum-sweep.txt`` and the plot ``doc/plots/dynamic_spur.png``.
The row ``dynamic_spur`` judges the tone in bin 83 (``make spectrum``)
against -56 dBc.

=====  =========  ============  ========  =============  ==========  ==========
bin    frequency  dynamic spur  its bin   SFDR as        floor       error at
       (MHz)      (dBc)                   sampled (dB)   (dB)        tone (dBc)
=====  =========  ============  ========  =============  ==========  ==========
5      0.98       -67.1         15        61.60          61.93       -65.8
27     5.27       -71.7         81        61.60          61.93       -59.4
53     10.35      -71.8         123       61.62          61.93       -55.9
83     16.21      -67.9         7         61.61          61.93       -53.9
113    22.07      -70.6         53        61.61          61.93       -51.8
=====  =========  ============  ========  =============  ==========  ==========

The fitted time constant is 1.254 to 1.259 ns and the delay from the
falling clock edge 1.327 to 1.349 ns at every tone. The LSB is 8.002 mV and
the static levels have an INL of 0.36 LSB and a DNL of 0.37 LSB, which the
fixed table does not correct. Each run took 904 to 945 s of analysis at one
thread, two runs side by side with four to six other simulations beside
them, at most eight on the 8 cores. ngspice's analysis time is the run's elapsed time, which is
its CPU time only on an otherwise idle core.

* The SFDR as sampled is 0.3 dB under the ideal quantizer's floor at every
  tone, so the static levels, and not the dynamic error, limit the output
  as sampled.
* The dynamic spur lies 5 to 10 dB under that floor. It is the third
  harmonic at bins 5, 27 and 83 (aliased to bin 7 at 83), the aliased fifth
  harmonic at bin 113, and a high-order product at bin 53.
* The error's component at the tone grows from -65.8 to -51.8 dBc with
  frequency. It is the part of every edge that a one-pole response does not
  follow, proportional to the step, and is a linear error that a dynamic
  table need not correct.

Convergence check
-----------------

The tone in bin 83 ran at four largest time steps, each at tt without
mismatch. The runs at 0.1 ns used ``signoff sim signoff/azocaldac.toml
spectrum --corner tt --at tmax_scale=0.5``; the runs at 0.5 and 0.25 ns were
made with the deck's step at 0.5 ns, before it was cut to 0.2 ns.

==============  ============  ========  =========  ============  ==========
largest step    dynamic spur  its bin   tau (ns)   SFDR as       analysis
(ns)            (dBc)                              sampled (dB)  time (s)
==============  ============  ========  =========  ============  ==========
0.5             -67.3         7         1.203      61.61         845
0.25            -67.8         7         1.250      61.61         974
0.2             -67.9         7         1.256      61.61         945
0.1             -68.2         7         1.266      61.61         1,196
==============  ============  ========  =========  ============  ==========

Halving the step from 0.2 ns moves the spur by 0.3 dB, and the coarser step
gives the larger spur, so the row is judged at 0.2 ns. The waveform itself is
less settled than the spur: during the first 5 ns after an edge the output
at 0.2 ns differs from the one at 0.1 ns by up to 0.66 LSB (0.08 LSB rms),
and at 0.5 ns by up to 1.6 LSB. That difference is mostly a slightly
shorter fitted time constant, which the fit takes up, so a figure read from
the raw edge (a glitch area, a settling time) needs the finer step.

Waveforms
---------

We read the waveforms of the runs at bins 5, 83 and 113.

* The output leaves the fitted response by up to 1.1 LSB at bin 5 and 3.6
  LSB at bin 113 at the edges, and by at most 0.36 LSB from 5 ns after the
  edge on. The edge error is a short kick against the step (the switch
  gates' feedthrough) and a slower bump a few nanoseconds later, both about
  proportional to the step.
* The settled samples match the static levels of their codes within 0.015
  LSB at bin 5 and 0.034 LSB at bin 113 (0.006 to 0.016 LSB rms), so the
  staircase's levels hold during the tone.
* The driver rail ``vdrv`` sits at 2.659 V over the staircase. Its mean
  over the tone is 4 mV lower at bin 5 and 21 mV lower at bin 113, where it
  dips to 2.630 V, because the drivers switch on every sample. At bin 83 it
  settles within about ten samples of the lead-in, which moves the settled
  samples by at most 0.02 LSB.
* At bin 5 the spur comes from the edges where the unary count changes
  (the binary cells switch against a unary cell): their error areas are
  about four times those of the other edges, up to 0.2 LSB of a sample. The
  settled part of the samples alone puts the third harmonic at -88 dBc.
* The CALDAC's top bit switches 88 to 107 times in each tone, and the
  staircase codes hold within 0.037 LSB peak to peak over their averaged
  windows.

Not covered
-----------

* The bench runs at tt without mismatch. The slow corner, mismatch and the
  drawn driver row set how large the dynamic errors are, and are not run.
* The drivers are schematics, so their skew and the wiring of the clock
  spine are not in these figures.
