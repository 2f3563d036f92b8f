swdrv: clock edge to switch, gate crossing and supply current of one unary driver

* SUPPLIES
* The run starts from a supply ramp because the driver latches hold dynamic nodes
* that leave the operating point without a unique solution.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdig vdig 0 pwl(0 0 2n {vdig})
Vdut vdd vdd_dut 0
Vdutd vdig vdig_dut 0
Iref vdd iref pwl(0 0 2n 10u)

* CLOCK AND DATA
* clk and d come from logic outputs modelled as 1 kOhm behind 100 ps edges. d is launched
* 1 ns after each rising clk edge and toggles every cycle.
Vclk clks 0 pulse(0 {vdig} 10n 100p 100p 9.9n 20n)
Rclk clks clk 1k
Vd ds 0 pulse(0 {vdig} 11n 100p 100p 19.9n 40n)
Rd ds d_in 1k
Vdsense d_in d 0
Vcksense ck ck_dut 0

* BIAS, ARRAY AND LOADS
Xbias vdd 0 iref vbn vbc vdrv bias
Xarray 0 vbn vbc tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tb0 tb1 tb2 tb3 tsp cell_array
Xcal 0 vbn vbc tc0 tc1 tc2 tc3 tc4 tc5 tc6 caldac_array
Xload vdd 0 outp outn rload
Cp outp 0 1p
Cn outn 0 1p
Xclk vdd vdig 0 clk ck clkbuf

* DRIVER UNDER TEST
Vdrvdut vdrv vdrv_dut 0
Xdut vdd_dut vdrv_dut vdig_dut 0 ck_dut d tu0 outp outn swdrv wsw=4u

* OTHER DRIVERS ON THE CLOCK NET
* Seven unary cells on each side, the rest split the same way, data held.
Xu1 vdd vdrv vdig 0 ck vdig tu1 outp outn swdrv wsw=4u
Xu2 vdd vdrv vdig 0 ck vdig tu2 outp outn swdrv wsw=4u
Xu3 vdd vdrv vdig 0 ck vdig tu3 outp outn swdrv wsw=4u
Xu4 vdd vdrv vdig 0 ck vdig tu4 outp outn swdrv wsw=4u
Xu5 vdd vdrv vdig 0 ck vdig tu5 outp outn swdrv wsw=4u
Xu6 vdd vdrv vdig 0 ck vdig tu6 outp outn swdrv wsw=4u
Xu7 vdd vdrv vdig 0 ck vdig tu7 outp outn swdrv wsw=4u
Xu8 vdd vdrv vdig 0 ck 0 tu8 outp outn swdrv wsw=4u
Xu9 vdd vdrv vdig 0 ck 0 tu9 outp outn swdrv wsw=4u
Xu10 vdd vdrv vdig 0 ck 0 tu10 outp outn swdrv wsw=4u
Xu11 vdd vdrv vdig 0 ck 0 tu11 outp outn swdrv wsw=4u
Xu12 vdd vdrv vdig 0 ck 0 tu12 outp outn swdrv wsw=4u
Xu13 vdd vdrv vdig 0 ck 0 tu13 outp outn swdrv wsw=4u
Xu14 vdd vdrv vdig 0 ck 0 tu14 outp outn swdrv wsw=4u
Xb0 vdd vdrv vdig 0 ck vdig tb0 outp outn swdrv wsw=0.3u
Xb1 vdd vdrv vdig 0 ck vdig tb1 outp outn swdrv wsw=0.6u
Xb2 vdd vdrv vdig 0 ck 0 tb2 outp outn swdrv wsw=1u
Xb3 vdd vdrv vdig 0 ck 0 tb3 outp outn swdrv wsw=2u
Xsp vdd vdrv vdig 0 ck 0 tsp outp outn swdrv wsw=0.3u
Xc0 vdd vdrv vdig 0 ck vdig tc0 outp outn swdrv wsw=0.3u
Xc1 vdd vdrv vdig 0 ck 0 tc1 outp outn swdrv wsw=0.3u
Xc2 vdd vdrv vdig 0 ck vdig tc2 outp outn swdrv wsw=0.3u
Xc3 vdd vdrv vdig 0 ck 0 tc3 outp outn swdrv wsw=0.3u
Xc4 vdd vdrv vdig 0 ck vdig tc4 outp outn swdrv wsw=0.6u
Xc5 vdd vdrv vdig 0 ck 0 tc5 outp outn swdrv wsw=1u
Xc6 vdd vdrv vdig 0 ck vdig tc6 outp outn swdrv wsw=2u

* Stands for the comparator latch on the clock net.
Clatch ck 0 12f

.options reltol=1e-4 method=gear
.control
save i(vdrvdut) v(vdd) v(vdig) v(clk) v(ck) v(d) v(xdut.gp) v(xdut.gn) v(tu0) i(vdut) i(vdutd) i(vdsense) i(vcksense) i(vdig) v(vdrv) v(outp) v(outn)
tran 20p 90n

* delay from the falling clk edge to the gate crossing, both directions
meas tran vdigset find v(vdig) at=5n
meas tran vddset find v(vdd) at=5n
let half = vdigset / 2
let cross = v(xdut.gp) - v(xdut.gn)
meas tran tclk1 when v(clk)=half fall=2
meas tran tsw1 when cross=0 td=tclk1 cross=1
meas tran tclk2 when v(clk)=half fall=3
meas tran tsw2 when cross=0 td=tclk2 cross=1
let delay_up = (tsw1 - tclk1) * 1e9
let delay_down = (tsw2 - tclk2) * 1e9
if delay_up > delay_down
  let delay_ns = delay_up
else
  let delay_ns = delay_down
end
meas tran vx1 find v(xdut.gp) at=tsw1
meas tran vx2 find v(xdut.gp) at=tsw2

* tail sag during the hand-over, negative when the tail rises
meas tran tailhold avg v(tu0) from=25n to=29n
meas tran tailmin1 min v(tu0) from=39n to=43n
meas tran tailmin2 min v(tu0) from=59n to=63n
let tail_dip_mv = (tailhold - min(tailmin1, tailmin2)) * 1e3

* supply current of the driver over two full data cycles
meas tran iddut avg i(vdut) from=50n to=90n
meas tran idigdut avg i(vdutd) from=50n to=90n
meas tran idrvdut avg i(vdrvdut) from=50n to=90n
let idd_ua = iddut * 1e6
let idig_ua = idigdut * 1e6
let idrv_ua = idrvdut * 1e6

* input charge over one edge gives the input capacitance
meas tran qck integ i(vcksense) from=29n to=34n
meas tran qd integ i(vdsense) from=50.5n to=53n
let cck_ff = abs(qck) / vddset * 1e15
let cd_ff = abs(qd) / vdigset * 1e15

meas tran vdrvset find v(vdrv) at=30n
echo "vdrv_v = $&vdrvset"
echo "delay_ns = $&delay_ns"
echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "cross_up_v = $&vx1"
echo "cross_down_v = $&vx2"
echo "tail_dip_mv = $&tail_dip_mv"
echo "idd_ua = $&idd_ua"
echo "idig_ua = $&idig_ua"
echo "idrv_ua = $&idrv_ua"
echo "ck_cap_ff = $&cck_ff"
echo "d_cap_ff = $&cd_ff"
.endc
.end
