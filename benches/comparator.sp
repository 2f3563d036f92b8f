comparator: preamp and latch on the DAC outputs in the calibration pattern

* SUPPLIES
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Iref vdd iref 10u

* BIAS, ARRAY, CALDAC AND LOADS
Xbias vdd 0 iref vbn vbc vdrv bias
Xarray 0 vbn vbc tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tb0 tb1 tb2 tb3 tsp cell_array
Xcal 0 vbn vbc tc0 tc1 tc2 tc3 tc4 tc5 tc6 caldac_array
Xload vdd 0 outp outn rload
Cp outp 0 1p
Cn outn 0 1p

* CALIBRATION PATTERN
* Cell 0 and seven other unary cells on outp, the reference (binary and spare) and seven
* unary cells on outn, CALDAC at its midpoint. Each tail reaches its output through a kit
* switch held on from vdrv, sized as in the drivers.
.subckt steer tail out vdrv vss wsw=4u
XM out vdrv tail vss sg13_hv_nmos w={wsw} l=0.45u
.ends
Xs0 tu0 outp vdrv 0 steer wsw=4u
Xs1 tu1 outp vdrv 0 steer wsw=4u
Xs2 tu2 outp vdrv 0 steer wsw=4u
Xs3 tu3 outp vdrv 0 steer wsw=4u
Xs4 tu4 outp vdrv 0 steer wsw=4u
Xs5 tu5 outp vdrv 0 steer wsw=4u
Xs6 tu6 outp vdrv 0 steer wsw=4u
Xs7 tu7 outp vdrv 0 steer wsw=4u
Xs8 tu8 outn vdrv 0 steer wsw=4u
Xs9 tu9 outn vdrv 0 steer wsw=4u
Xs10 tu10 outn vdrv 0 steer wsw=4u
Xs11 tu11 outn vdrv 0 steer wsw=4u
Xs12 tu12 outn vdrv 0 steer wsw=4u
Xs13 tu13 outn vdrv 0 steer wsw=4u
Xs14 tu14 outn vdrv 0 steer wsw=4u
Xsb0 tb0 outn vdrv 0 steer wsw=0.3u
Xsb1 tb1 outn vdrv 0 steer wsw=0.6u
Xsb2 tb2 outn vdrv 0 steer wsw=1u
Xsb3 tb3 outn vdrv 0 steer wsw=2u
Xssp tsp outn vdrv 0 steer wsw=0.3u
Xsc0 tc0 outn vdrv 0 steer wsw=0.3u
Xsc1 tc1 outn vdrv 0 steer wsw=0.3u
Xsc2 tc2 outn vdrv 0 steer wsw=0.3u
Xsc3 tc3 outn vdrv 0 steer wsw=0.3u
Xsc4 tc4 outn vdrv 0 steer wsw=0.6u
Xsc5 tc5 outn vdrv 0 steer wsw=1u
Xsc6 tc6 outp vdrv 0 steer wsw=2u

* TEST INPUT
* A differential current at the outputs, as the CALDAC would apply it.
Iin outp outn dc 0 ac 1
Istep outp outn pulse(0 0 15n 100p 100p 19.9n 40n)

* CLOCK AND ENABLE
* clk comes from a logic output modelled as 1 kOhm behind 100 ps edges.
Vclk clks 0 pulse(0 {vdig} 5n 100p 100p 9.9n 20n)
Rclk clks clk 1k
Xclk vdd vdig 0 clk ck clkbuf
Cdrivers ck 0 75f

* COMPARATOR
Xpre vdd vdig 0 vbn vdig outp outn op on preamp
Xlat vdd vdig 0 ck op on q latch

.options reltol=1e-4 method=gear
.control
option sparse

* OUTPUT NOISE
* .noise of the biased chain with the latch in reset, before any save list. Noise below
* 100 kHz is left out because the two searches of one cell cancel it with the offset.
noise v(op,on) iin dec 20 100k 10G
setplot noise2
set onoise = "$&onoise_total"

* KLU for the rest, because Sparse pivots for seconds on each step at -40 C
option klu
save v(outp) v(outn) v(op) v(on) v(q) v(ck) v(vdd) v(vdig)

* PREAMP OFFSET AND GAIN BY A DC SWEEP
dc iin -40u 40u 0.2u
let vin = v(outp) - v(outn)
let vout = v(op) - v(on)
meas dc iin_pre when vout=0
meas dc vin_pre find vin when vout=0
let slope = deriv(vout) / deriv(vin)
meas dc gain_pre find slope when vout=0
let sense = deriv(vin)
meas dc ohm_pre find sense when vout=0
set iinpre = "$&iin_pre"
set vinpre = "$&vin_pre"
set ohm = "$&ohm_pre"
set gain = "$&gain_pre"
let preamp_offset_mv = vin_pre * 1e3
echo "preamp_offset_mv = $&preamp_offset_mv"
echo "gain = $gain"

* LATCH DECISION FOR ONE INPUT CURRENT
* One evaluation from reset, read 9 ns after the rising clk edge.
let lo = $iinpre - 5u
let hi = $iinpre + 5u
set lo = "$&lo"
set hi = "$&hi"
alter iin dc = $lo
tran 20p 14n
meas tran qlo find v(q) at=14n
meas tran vdigset find v(vdig) at=14n
set vdigset = "$&vdigset"
let bit = qlo gt $vdigset / 2
set qlobit = "$&bit"
alter iin dc = $hi
tran 20p 14n
meas tran qhi find v(q) at=14n
let bit = qhi gt $vdigset / 2
set qhibit = "$&bit"

* TOTAL OFFSET BY BISECTION
* The bracket must give two different decisions, otherwise no offset is printed.
if $qlobit eq $qhibit
  echo "comparator: the bracket around the preamp offset gives one decision"
else
  let count = 0
  set count = 0
  while $count lt 11
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter iin dc = $mid
    tran 20p 14n
    meas tran qmid find v(q) at=14n
    let bit = qmid gt $vdigset / 2
    if $&bit eq $qlobit
      set lo = "$mid"
    else
      set hi = "$mid"
    end
    let count = $count + 1
    set count = "$&count"
  end
  let total = ($lo + $hi) / 2
  set iintotal = "$&total"
  let offset_mv = ($vinpre + ($iintotal - $iinpre) * $ohm) * 1e3
  echo "offset_mv = $&offset_mv"
end

* DECISION TIME
* 0.25 mV about the offset at the preamp inputs, changed at the falling clk edge, so each
* evaluation flips q and has 10 ns of settling before it.
if $qlobit eq $qhibit
  echo "comparator: no decision run without an offset"
else
  let step = 0.25e-3 / abs($ohm) * (2 * $qhibit - 1)
  let below = -step
  let above = step
  set below = "$&below"
  set above = "$&above"
  alter iin dc = $iintotal
  alter @istep[pulse] = [ $below $above 15n 100p 100p 19.9n 40n ]
  tran 10p 52n
  meas tran vddset find v(vdd) at=1n
  let half_ck = vddset / 2
  let q_high = 0.9 * $vdigset
  let q_low = 0.1 * $vdigset
  meas tran qfirst find v(q) at=24n
  meas tran tck1 when v(ck)=half_ck rise=2
  meas tran tq1 when v(q)=q_high td=tck1 rise=1
  meas tran tck2 when v(ck)=half_ck rise=3
  meas tran tq2 when v(q)=q_low td=tck2 fall=1
  let decision_up = (tq1 - tck1) * 1e9
  let decision_down = (tq2 - tck2) * 1e9
  if qfirst lt q_low
    if decision_up gt decision_down
      let decision_ns = decision_up
    else
      let decision_ns = decision_down
    end
    echo "decision_ns = $&decision_ns"
    echo "decision_up_ns = $&decision_up"
    echo "decision_down_ns = $&decision_down"
  else
    echo "comparator: q was not low before the decision run"
  end
  alter @istep[pulse] = [ 0 0 15n 100p 100p 19.9n 40n ]
end

let noise_uv = $onoise / $gain * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
