azocaldac switch testbench: saturation of every on switch at codes 0 and 255
.include spice/caldac.spice
.include spice/azocaldac.spice

* The inputs step from code 0 with every CALDAC bit on outn to code 255 with
* every CALDAC bit on outp. These put the largest current, 1.09 mA, on outn and
* then on outp, so each output reaches its lowest level.

* SUPPLIES
vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdig})
iref vdd iref pwl(0 0 1u 10u)
cref iref 0 1p

* CLOCK
vclk clk_drive 0 pulse(0 {vdig} 1310n 0.2n 0.2n 9.8n 20n)
rclk clk_drive clk 100

* INPUTS
vlow low 0 0
vstep step_drive 0 pwl(0 0 2001n 0 2001.2n {vdig})
rstep step_drive step 1k
xdut vdd vdig 0 iref clk
+ step step step step step step step step step step step step step step step step step step step low
+ step step step step step step step low cmp outp outn azocaldac
cloadp outp 0 1p
cloadn outn 0 1p

* Sparse pivots for seconds on each step at -40 C, so KLU solves the transient
.option klu

.control
save outp outn @n.xdut.xdu0.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu0.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu0.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu0.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu1.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu1.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu1.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu1.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu2.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu2.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu2.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu2.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu3.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu3.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu3.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu3.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu4.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu4.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu4.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu4.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu5.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu5.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu5.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu5.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu6.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu6.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu6.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu6.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu7.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu7.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu7.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu7.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu8.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu8.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu8.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu8.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu9.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu9.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu9.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu9.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu10.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu10.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu10.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu10.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu11.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu11.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu11.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu11.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu12.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu12.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu12.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu12.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu13.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu13.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu13.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu13.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdu14.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdu14.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdu14.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdu14.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdb0.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdb0.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdb0.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdb0.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdb1.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdb1.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdb1.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdb1.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdb2.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdb2.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdb2.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdb2.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdb3.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdb3.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdb3.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdb3.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xdsp.xmw1.nsg13_hv_nmos[vds] @n.xdut.xdsp.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xdsp.xmw2.nsg13_hv_nmos[vds] @n.xdut.xdsp.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd0.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd0.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd0.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd0.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd1.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd1.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd1.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd1.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd2.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd2.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd2.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd2.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd3.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd3.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd3.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd3.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd4.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd4.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd4.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd4.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd5.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd5.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd5.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd5.xmw2.nsg13_hv_nmos[vdss]
save @n.xdut.xcaldac.xd6.xmw1.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd6.xmw1.nsg13_hv_nmos[vdss] @n.xdut.xcaldac.xd6.xmw2.nsg13_hv_nmos[vds] @n.xdut.xcaldac.xd6.xmw2.nsg13_hv_nmos[vdss]
tran 50p 2.3u 0 2n
* MARGINS
* outn switches are on at code 0 and outp switches at code 255, but the spare stays on outn
let m_xdu0_xmw2_195 = @n.xdut.xdu0.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu0.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu0_xmw2_195_at find m_xdu0_xmw2_195 at=1.95u
* the first margin starts the search, so a measure that failed leaves no value
let margin = m_xdu0_xmw2_195_at
let m_xdu0_xmw1_225 = @n.xdut.xdu0.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu0.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu0_xmw1_225_at find m_xdu0_xmw1_225 at=2.25u
if m_xdu0_xmw1_225_at < margin
  let margin = m_xdu0_xmw1_225_at
end
let m_xdu1_xmw2_195 = @n.xdut.xdu1.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu1.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu1_xmw2_195_at find m_xdu1_xmw2_195 at=1.95u
if m_xdu1_xmw2_195_at < margin
  let margin = m_xdu1_xmw2_195_at
end
let m_xdu1_xmw1_225 = @n.xdut.xdu1.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu1.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu1_xmw1_225_at find m_xdu1_xmw1_225 at=2.25u
if m_xdu1_xmw1_225_at < margin
  let margin = m_xdu1_xmw1_225_at
end
let m_xdu2_xmw2_195 = @n.xdut.xdu2.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu2.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu2_xmw2_195_at find m_xdu2_xmw2_195 at=1.95u
if m_xdu2_xmw2_195_at < margin
  let margin = m_xdu2_xmw2_195_at
end
let m_xdu2_xmw1_225 = @n.xdut.xdu2.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu2.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu2_xmw1_225_at find m_xdu2_xmw1_225 at=2.25u
if m_xdu2_xmw1_225_at < margin
  let margin = m_xdu2_xmw1_225_at
end
let m_xdu3_xmw2_195 = @n.xdut.xdu3.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu3.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu3_xmw2_195_at find m_xdu3_xmw2_195 at=1.95u
if m_xdu3_xmw2_195_at < margin
  let margin = m_xdu3_xmw2_195_at
end
let m_xdu3_xmw1_225 = @n.xdut.xdu3.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu3.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu3_xmw1_225_at find m_xdu3_xmw1_225 at=2.25u
if m_xdu3_xmw1_225_at < margin
  let margin = m_xdu3_xmw1_225_at
end
let m_xdu4_xmw2_195 = @n.xdut.xdu4.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu4.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu4_xmw2_195_at find m_xdu4_xmw2_195 at=1.95u
if m_xdu4_xmw2_195_at < margin
  let margin = m_xdu4_xmw2_195_at
end
let m_xdu4_xmw1_225 = @n.xdut.xdu4.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu4.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu4_xmw1_225_at find m_xdu4_xmw1_225 at=2.25u
if m_xdu4_xmw1_225_at < margin
  let margin = m_xdu4_xmw1_225_at
end
let m_xdu5_xmw2_195 = @n.xdut.xdu5.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu5.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu5_xmw2_195_at find m_xdu5_xmw2_195 at=1.95u
if m_xdu5_xmw2_195_at < margin
  let margin = m_xdu5_xmw2_195_at
end
let m_xdu5_xmw1_225 = @n.xdut.xdu5.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu5.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu5_xmw1_225_at find m_xdu5_xmw1_225 at=2.25u
if m_xdu5_xmw1_225_at < margin
  let margin = m_xdu5_xmw1_225_at
end
let m_xdu6_xmw2_195 = @n.xdut.xdu6.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu6.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu6_xmw2_195_at find m_xdu6_xmw2_195 at=1.95u
if m_xdu6_xmw2_195_at < margin
  let margin = m_xdu6_xmw2_195_at
end
let m_xdu6_xmw1_225 = @n.xdut.xdu6.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu6.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu6_xmw1_225_at find m_xdu6_xmw1_225 at=2.25u
if m_xdu6_xmw1_225_at < margin
  let margin = m_xdu6_xmw1_225_at
end
let m_xdu7_xmw2_195 = @n.xdut.xdu7.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu7.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu7_xmw2_195_at find m_xdu7_xmw2_195 at=1.95u
if m_xdu7_xmw2_195_at < margin
  let margin = m_xdu7_xmw2_195_at
end
let m_xdu7_xmw1_225 = @n.xdut.xdu7.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu7.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu7_xmw1_225_at find m_xdu7_xmw1_225 at=2.25u
if m_xdu7_xmw1_225_at < margin
  let margin = m_xdu7_xmw1_225_at
end
let m_xdu8_xmw2_195 = @n.xdut.xdu8.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu8.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu8_xmw2_195_at find m_xdu8_xmw2_195 at=1.95u
if m_xdu8_xmw2_195_at < margin
  let margin = m_xdu8_xmw2_195_at
end
let m_xdu8_xmw1_225 = @n.xdut.xdu8.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu8.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu8_xmw1_225_at find m_xdu8_xmw1_225 at=2.25u
if m_xdu8_xmw1_225_at < margin
  let margin = m_xdu8_xmw1_225_at
end
let m_xdu9_xmw2_195 = @n.xdut.xdu9.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu9.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu9_xmw2_195_at find m_xdu9_xmw2_195 at=1.95u
if m_xdu9_xmw2_195_at < margin
  let margin = m_xdu9_xmw2_195_at
end
let m_xdu9_xmw1_225 = @n.xdut.xdu9.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu9.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu9_xmw1_225_at find m_xdu9_xmw1_225 at=2.25u
if m_xdu9_xmw1_225_at < margin
  let margin = m_xdu9_xmw1_225_at
end
let m_xdu10_xmw2_195 = @n.xdut.xdu10.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu10.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu10_xmw2_195_at find m_xdu10_xmw2_195 at=1.95u
if m_xdu10_xmw2_195_at < margin
  let margin = m_xdu10_xmw2_195_at
end
let m_xdu10_xmw1_225 = @n.xdut.xdu10.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu10.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu10_xmw1_225_at find m_xdu10_xmw1_225 at=2.25u
if m_xdu10_xmw1_225_at < margin
  let margin = m_xdu10_xmw1_225_at
end
let m_xdu11_xmw2_195 = @n.xdut.xdu11.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu11.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu11_xmw2_195_at find m_xdu11_xmw2_195 at=1.95u
if m_xdu11_xmw2_195_at < margin
  let margin = m_xdu11_xmw2_195_at
end
let m_xdu11_xmw1_225 = @n.xdut.xdu11.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu11.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu11_xmw1_225_at find m_xdu11_xmw1_225 at=2.25u
if m_xdu11_xmw1_225_at < margin
  let margin = m_xdu11_xmw1_225_at
end
let m_xdu12_xmw2_195 = @n.xdut.xdu12.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu12.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu12_xmw2_195_at find m_xdu12_xmw2_195 at=1.95u
if m_xdu12_xmw2_195_at < margin
  let margin = m_xdu12_xmw2_195_at
end
let m_xdu12_xmw1_225 = @n.xdut.xdu12.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu12.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu12_xmw1_225_at find m_xdu12_xmw1_225 at=2.25u
if m_xdu12_xmw1_225_at < margin
  let margin = m_xdu12_xmw1_225_at
end
let m_xdu13_xmw2_195 = @n.xdut.xdu13.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu13.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu13_xmw2_195_at find m_xdu13_xmw2_195 at=1.95u
if m_xdu13_xmw2_195_at < margin
  let margin = m_xdu13_xmw2_195_at
end
let m_xdu13_xmw1_225 = @n.xdut.xdu13.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu13.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu13_xmw1_225_at find m_xdu13_xmw1_225 at=2.25u
if m_xdu13_xmw1_225_at < margin
  let margin = m_xdu13_xmw1_225_at
end
let m_xdu14_xmw2_195 = @n.xdut.xdu14.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdu14.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdu14_xmw2_195_at find m_xdu14_xmw2_195 at=1.95u
if m_xdu14_xmw2_195_at < margin
  let margin = m_xdu14_xmw2_195_at
end
let m_xdu14_xmw1_225 = @n.xdut.xdu14.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdu14.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdu14_xmw1_225_at find m_xdu14_xmw1_225 at=2.25u
if m_xdu14_xmw1_225_at < margin
  let margin = m_xdu14_xmw1_225_at
end
let m_xdb0_xmw2_195 = @n.xdut.xdb0.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdb0.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdb0_xmw2_195_at find m_xdb0_xmw2_195 at=1.95u
if m_xdb0_xmw2_195_at < margin
  let margin = m_xdb0_xmw2_195_at
end
let m_xdb0_xmw1_225 = @n.xdut.xdb0.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdb0.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdb0_xmw1_225_at find m_xdb0_xmw1_225 at=2.25u
if m_xdb0_xmw1_225_at < margin
  let margin = m_xdb0_xmw1_225_at
end
let m_xdb1_xmw2_195 = @n.xdut.xdb1.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdb1.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdb1_xmw2_195_at find m_xdb1_xmw2_195 at=1.95u
if m_xdb1_xmw2_195_at < margin
  let margin = m_xdb1_xmw2_195_at
end
let m_xdb1_xmw1_225 = @n.xdut.xdb1.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdb1.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdb1_xmw1_225_at find m_xdb1_xmw1_225 at=2.25u
if m_xdb1_xmw1_225_at < margin
  let margin = m_xdb1_xmw1_225_at
end
let m_xdb2_xmw2_195 = @n.xdut.xdb2.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdb2.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdb2_xmw2_195_at find m_xdb2_xmw2_195 at=1.95u
if m_xdb2_xmw2_195_at < margin
  let margin = m_xdb2_xmw2_195_at
end
let m_xdb2_xmw1_225 = @n.xdut.xdb2.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdb2.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdb2_xmw1_225_at find m_xdb2_xmw1_225 at=2.25u
if m_xdb2_xmw1_225_at < margin
  let margin = m_xdb2_xmw1_225_at
end
let m_xdb3_xmw2_195 = @n.xdut.xdb3.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdb3.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdb3_xmw2_195_at find m_xdb3_xmw2_195 at=1.95u
if m_xdb3_xmw2_195_at < margin
  let margin = m_xdb3_xmw2_195_at
end
let m_xdb3_xmw1_225 = @n.xdut.xdb3.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xdb3.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xdb3_xmw1_225_at find m_xdb3_xmw1_225 at=2.25u
if m_xdb3_xmw1_225_at < margin
  let margin = m_xdb3_xmw1_225_at
end
let m_xdsp_xmw2_195 = @n.xdut.xdsp.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdsp.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdsp_xmw2_195_at find m_xdsp_xmw2_195 at=1.95u
if m_xdsp_xmw2_195_at < margin
  let margin = m_xdsp_xmw2_195_at
end
let m_xdsp_xmw2_225 = @n.xdut.xdsp.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xdsp.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xdsp_xmw2_225_at find m_xdsp_xmw2_225 at=2.25u
if m_xdsp_xmw2_225_at < margin
  let margin = m_xdsp_xmw2_225_at
end
let m_xcaldac_xd0_xmw2_195 = @n.xdut.xcaldac.xd0.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd0.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd0_xmw2_195_at find m_xcaldac_xd0_xmw2_195 at=1.95u
if m_xcaldac_xd0_xmw2_195_at < margin
  let margin = m_xcaldac_xd0_xmw2_195_at
end
let m_xcaldac_xd0_xmw1_225 = @n.xdut.xcaldac.xd0.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd0.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd0_xmw1_225_at find m_xcaldac_xd0_xmw1_225 at=2.25u
if m_xcaldac_xd0_xmw1_225_at < margin
  let margin = m_xcaldac_xd0_xmw1_225_at
end
let m_xcaldac_xd1_xmw2_195 = @n.xdut.xcaldac.xd1.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd1.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd1_xmw2_195_at find m_xcaldac_xd1_xmw2_195 at=1.95u
if m_xcaldac_xd1_xmw2_195_at < margin
  let margin = m_xcaldac_xd1_xmw2_195_at
end
let m_xcaldac_xd1_xmw1_225 = @n.xdut.xcaldac.xd1.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd1.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd1_xmw1_225_at find m_xcaldac_xd1_xmw1_225 at=2.25u
if m_xcaldac_xd1_xmw1_225_at < margin
  let margin = m_xcaldac_xd1_xmw1_225_at
end
let m_xcaldac_xd2_xmw2_195 = @n.xdut.xcaldac.xd2.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd2.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd2_xmw2_195_at find m_xcaldac_xd2_xmw2_195 at=1.95u
if m_xcaldac_xd2_xmw2_195_at < margin
  let margin = m_xcaldac_xd2_xmw2_195_at
end
let m_xcaldac_xd2_xmw1_225 = @n.xdut.xcaldac.xd2.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd2.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd2_xmw1_225_at find m_xcaldac_xd2_xmw1_225 at=2.25u
if m_xcaldac_xd2_xmw1_225_at < margin
  let margin = m_xcaldac_xd2_xmw1_225_at
end
let m_xcaldac_xd3_xmw2_195 = @n.xdut.xcaldac.xd3.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd3.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd3_xmw2_195_at find m_xcaldac_xd3_xmw2_195 at=1.95u
if m_xcaldac_xd3_xmw2_195_at < margin
  let margin = m_xcaldac_xd3_xmw2_195_at
end
let m_xcaldac_xd3_xmw1_225 = @n.xdut.xcaldac.xd3.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd3.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd3_xmw1_225_at find m_xcaldac_xd3_xmw1_225 at=2.25u
if m_xcaldac_xd3_xmw1_225_at < margin
  let margin = m_xcaldac_xd3_xmw1_225_at
end
let m_xcaldac_xd4_xmw2_195 = @n.xdut.xcaldac.xd4.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd4.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd4_xmw2_195_at find m_xcaldac_xd4_xmw2_195 at=1.95u
if m_xcaldac_xd4_xmw2_195_at < margin
  let margin = m_xcaldac_xd4_xmw2_195_at
end
let m_xcaldac_xd4_xmw1_225 = @n.xdut.xcaldac.xd4.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd4.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd4_xmw1_225_at find m_xcaldac_xd4_xmw1_225 at=2.25u
if m_xcaldac_xd4_xmw1_225_at < margin
  let margin = m_xcaldac_xd4_xmw1_225_at
end
let m_xcaldac_xd5_xmw2_195 = @n.xdut.xcaldac.xd5.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd5.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd5_xmw2_195_at find m_xcaldac_xd5_xmw2_195 at=1.95u
if m_xcaldac_xd5_xmw2_195_at < margin
  let margin = m_xcaldac_xd5_xmw2_195_at
end
let m_xcaldac_xd5_xmw1_225 = @n.xdut.xcaldac.xd5.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd5.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd5_xmw1_225_at find m_xcaldac_xd5_xmw1_225 at=2.25u
if m_xcaldac_xd5_xmw1_225_at < margin
  let margin = m_xcaldac_xd5_xmw1_225_at
end
let m_xcaldac_xd6_xmw2_195 = @n.xdut.xcaldac.xd6.xmw2.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd6.xmw2.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd6_xmw2_195_at find m_xcaldac_xd6_xmw2_195 at=1.95u
if m_xcaldac_xd6_xmw2_195_at < margin
  let margin = m_xcaldac_xd6_xmw2_195_at
end
let m_xcaldac_xd6_xmw1_225 = @n.xdut.xcaldac.xd6.xmw1.nsg13_hv_nmos[vds]-@n.xdut.xcaldac.xd6.xmw1.nsg13_hv_nmos[vdss]
meas tran m_xcaldac_xd6_xmw1_225_at find m_xcaldac_xd6_xmw1_225 at=2.25u
if m_xcaldac_xd6_xmw1_225_at < margin
  let margin = m_xcaldac_xd6_xmw1_225_at
end
let margin_mv = margin * 1e3
echo "margin_mv = $&margin_mv"
meas tran outp_low find v(outp) at=2.25u
meas tran outn_low find v(outn) at=1.95u
.endc
.end
