azocaldac array bench: DC cell currents, pre-trim INL and unit output resistance

* The tails are held at 1.3 V, where an on switch with its gate at vdrv leaves them in
* operation. Rout is taken lower, at 1.1 V, the tail level of the lowest output at slow.
.param vtail = 1.3

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

* BLOCKS
Xbias vdd vss iref vbn vbc vdrv bias
Xarray vss vbn vbc tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14
+ tb0 tb1 tb2 tb3 tsp cell_array
Xcaldac vss vbn vbc tc0 tc1 tc2 tc3 tc4 tc5 tc6 caldac_array

* A starting guess for the bias nodes cuts the operating point at -40 C from 30 s to 3 s.
.nodeset v(iref)=0.95 v(vbn)=0.9 v(vbc)=1.42 v(vdrv)={vdd-0.65}

* TAIL HOLDS
Vhold hold 0 {vtail}
Vtu0 probe tu0 0
Vprobe probe 0 dc {vtail} ac 1
Vtu1 hold tu1 0
Vtu2 hold tu2 0
Vtu3 hold tu3 0
Vtu4 hold tu4 0
Vtu5 hold tu5 0
Vtu6 hold tu6 0
Vtu7 hold tu7 0
Vtu8 hold tu8 0
Vtu9 hold tu9 0
Vtu10 hold tu10 0
Vtu11 hold tu11 0
Vtu12 hold tu12 0
Vtu13 hold tu13 0
Vtu14 hold tu14 0
Vtb0 hold tb0 0
Vtb1 hold tb1 0
Vtb2 hold tb2 0
Vtb3 hold tb3 0
Vtsp hold tsp 0
Vtc0 hold tc0 0
Vtc1 hold tc1 0
Vtc2 hold tc2 0
Vtc3 hold tc3 0
Vtc4 hold tc4 0
Vtc5 hold tc5 0
Vtc6 hold tc6 0

.control
* CELL CURRENTS
op
let vbn_op = v(vbn)
let vbc_op = v(vbc)
let vdrv_op = v(vdrv)
let bias_ua = -i(Vdd) * 1e6
echo "vbn_v = $&vbn_op"
echo "vbc_v = $&vbc_op"
echo "vdrv_v = $&vdrv_op"
echo "bias_ua = $&bias_ua"

let i_tu0 = i(Vtu0)
let i_tu1 = i(Vtu1)
let i_tu2 = i(Vtu2)
let i_tu3 = i(Vtu3)
let i_tu4 = i(Vtu4)
let i_tu5 = i(Vtu5)
let i_tu6 = i(Vtu6)
let i_tu7 = i(Vtu7)
let i_tu8 = i(Vtu8)
let i_tu9 = i(Vtu9)
let i_tu10 = i(Vtu10)
let i_tu11 = i(Vtu11)
let i_tu12 = i(Vtu12)
let i_tu13 = i(Vtu13)
let i_tu14 = i(Vtu14)
let i_tb0 = i(Vtb0)
let i_tb1 = i(Vtb1)
let i_tb2 = i(Vtb2)
let i_tb3 = i(Vtb3)
let i_tsp = i(Vtsp)
let i_tc0 = i(Vtc0)
let i_tc1 = i(Vtc1)
let i_tc2 = i(Vtc2)
let i_tc3 = i(Vtc3)
let i_tc4 = i(Vtc4)
let i_tc5 = i(Vtc5)
let i_tc6 = i(Vtc6)
echo "i_tu0 = $&i_tu0"
echo "i_tu1 = $&i_tu1"
echo "i_tu2 = $&i_tu2"
echo "i_tu3 = $&i_tu3"
echo "i_tu4 = $&i_tu4"
echo "i_tu5 = $&i_tu5"
echo "i_tu6 = $&i_tu6"
echo "i_tu7 = $&i_tu7"
echo "i_tu8 = $&i_tu8"
echo "i_tu9 = $&i_tu9"
echo "i_tu10 = $&i_tu10"
echo "i_tu11 = $&i_tu11"
echo "i_tu12 = $&i_tu12"
echo "i_tu13 = $&i_tu13"
echo "i_tu14 = $&i_tu14"
echo "i_tb0 = $&i_tb0"
echo "i_tb1 = $&i_tb1"
echo "i_tb2 = $&i_tb2"
echo "i_tb3 = $&i_tb3"
echo "i_tsp = $&i_tsp"
echo "i_tc0 = $&i_tc0"
echo "i_tc1 = $&i_tc1"
echo "i_tc2 = $&i_tc2"
echo "i_tc3 = $&i_tc3"
echo "i_tc4 = $&i_tc4"
echo "i_tc5 = $&i_tc5"
echo "i_tc6 = $&i_tc6"

* CALDAC MID-CODE STEP
let caldac_lower = i_tc0 + i_tc1 + i_tc2 + i_tc3 + i_tc4 + i_tc5
let caldac_step = (caldac_lower + i_tc6) / 127
let caldac_step_ua = caldac_step * 1e6
let caldac_dnl_mid_code = (i_tc6 - caldac_lower) / caldac_step - 1
echo "caldac_step_ua = $&caldac_step_ua"
echo "caldac_dnl_mid_code = $&caldac_dnl_mid_code"

* The post script reads this file, one cell a line in amperes.
echo "tu0 $&i_tu0" > cells.txt
echo "tu1 $&i_tu1" >> cells.txt
echo "tu2 $&i_tu2" >> cells.txt
echo "tu3 $&i_tu3" >> cells.txt
echo "tu4 $&i_tu4" >> cells.txt
echo "tu5 $&i_tu5" >> cells.txt
echo "tu6 $&i_tu6" >> cells.txt
echo "tu7 $&i_tu7" >> cells.txt
echo "tu8 $&i_tu8" >> cells.txt
echo "tu9 $&i_tu9" >> cells.txt
echo "tu10 $&i_tu10" >> cells.txt
echo "tu11 $&i_tu11" >> cells.txt
echo "tu12 $&i_tu12" >> cells.txt
echo "tu13 $&i_tu13" >> cells.txt
echo "tu14 $&i_tu14" >> cells.txt
echo "tb0 $&i_tb0" >> cells.txt
echo "tb1 $&i_tb1" >> cells.txt
echo "tb2 $&i_tb2" >> cells.txt
echo "tb3 $&i_tb3" >> cells.txt
echo "tsp $&i_tsp" >> cells.txt

* OUTPUT RESISTANCE
* A unary cell is sixteen units in parallel, so a unit has sixteen times its resistance.
alter Vprobe dc = 1.1
op
let i_low = i(Vtu0)
set current_low = "$&i_low"
alter Vprobe dc = 1.15
op
let rout_unit_mohm = 16 * 0.05 / (i(Vtu0) - $current_low) / 1e6
echo "rout_unit_mohm = $&rout_unit_mohm"

alter Vprobe dc = 1.1
ac lin 1 5meg 5meg
let rout5m_unit_mohm = 16 * mag(1 / i(Vtu0)) / 1e6
echo "rout5m_unit_mohm = $&rout5m_unit_mohm"
.endc

.end
