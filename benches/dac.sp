azocaldac whole-circuit testbench
.include spice/caldac.spice
.include spice/azocaldac.spice
.include benches/dac_data.spice

* SUPPLIES
* both supplies ramp together, the clock starts 1.5 us after the ramp and
* rst_n rises 2 us after the ramp
vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdig})
iref vdd iref pwl(0 0 1u 10u)
cref iref 0 1p

* CLOCK AND RESET
vclk clk_drive 0 pulse(0 {vdig} 2510n 0.2n 0.2n 9.8n 20n)
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 3001n 0 3001.2n {vdig})
rrst rst_drive rst_n 1k

* DEVICE UNDER TEST
xdut vdd vdig 0 iref clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 sp
+ c0 c1 c2 c3 c4 c5 c6 cmp_en cmp outp outn azocaldac
cloadp outp 0 1p
cloadn outn 0 1p

* LOGIC
* d_cosim takes the first node of a list as the highest bit of the vector.
* Both bridge thresholds sit at vdig/2 to avoid a clock edge through X,
* which Icarus counts as two edges. The logic's outputs leave 100 ps after
* its clock, because at 1 ps the slow corner stopped on a timestep too small.
ain [data7 data6 data5 data4 data3 data2 data1 data0 cmp rst_n clk]
+ [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_cmp d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
alogic [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_cmp d_rst_n d_clk]
+ [d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0
+ d_b3 d_b2 d_b1 d_b0 d_sp d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_cmp_en d_cal_done d_cal_err]
+ null logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/azocaldac_cosim.vvp"] delay=100p
aout [d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0
+ d_b3 d_b2 d_b1 d_b0 d_sp d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_cmp_en d_cal_done d_cal_err]
+ [u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+ b3 b2 b1 b0 sp c6 c5 c4 c3 c2 c1 c0 cmp_en cal_done cal_err] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=80p t_fall=80p

* Sparse pivots for seconds on each step at -40 C, so KLU solves the transient
.option klu

.control
save outp outn vdd vdig rst_n cal_done cal_err c0 c1 c2 c3 c4 c5 c6 vsup#branch vdig#branch
+ @n.xdut.xload.xrload_outp.nr1[ibody] @n.xdut.xload.xrload_outn.nr1[ibody]
tran 50p 16.62u 0 2n
set wr_singlescale
set wr_vecnames
let isup = vsup#branch
let idig = vdig#branch
let iloadp = -@n.xdut.xload.xrload_outp.nr1[ibody]
let iloadn = -@n.xdut.xload.xrload_outn.nr1[ibody]
wrdata dac_wave.txt outp outn vdd vdig rst_n cal_done cal_err isup idig iloadp iloadn c0 c1 c2 c3 c4 c5 c6
rusage time
.endc
.end
