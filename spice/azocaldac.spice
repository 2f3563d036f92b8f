* azocaldac analog top level
* The logic sits outside this subcircuit, so every logic output enters here
* at vdig levels and passes kit cells on vdig before its driver.
.subckt azocaldac vdd vdig vss iref clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 sp
+ c0 c1 c2 c3 c4 c5 c6 cmp_en cmp outp outn

* SWITCH WIDTHS
.param wsw_u=4u wsw_b0=0.3u wsw_b1=0.6u wsw_b2=1u wsw_b3=2u wsw_sp=0.3u

* BIAS AND CLOCK
xbias vdd vss iref vbn vbc vdrv bias
xclock vdd vdig vss clk ck ckb clkbuf

* INPUT BUFFERS
* Two kit inverters give each driver its data and the complement, which the
* driver's write pair needs.
xbu0n un0 u0 vdig vss sg13g2_inv_1
xbu0 ub0 un0 vdig vss sg13g2_inv_1
xbu1n un1 u1 vdig vss sg13g2_inv_1
xbu1 ub1 un1 vdig vss sg13g2_inv_1
xbu2n un2 u2 vdig vss sg13g2_inv_1
xbu2 ub2 un2 vdig vss sg13g2_inv_1
xbu3n un3 u3 vdig vss sg13g2_inv_1
xbu3 ub3 un3 vdig vss sg13g2_inv_1
xbu4n un4 u4 vdig vss sg13g2_inv_1
xbu4 ub4 un4 vdig vss sg13g2_inv_1
xbu5n un5 u5 vdig vss sg13g2_inv_1
xbu5 ub5 un5 vdig vss sg13g2_inv_1
xbu6n un6 u6 vdig vss sg13g2_inv_1
xbu6 ub6 un6 vdig vss sg13g2_inv_1
xbu7n un7 u7 vdig vss sg13g2_inv_1
xbu7 ub7 un7 vdig vss sg13g2_inv_1
xbu8n un8 u8 vdig vss sg13g2_inv_1
xbu8 ub8 un8 vdig vss sg13g2_inv_1
xbu9n un9 u9 vdig vss sg13g2_inv_1
xbu9 ub9 un9 vdig vss sg13g2_inv_1
xbu10n un10 u10 vdig vss sg13g2_inv_1
xbu10 ub10 un10 vdig vss sg13g2_inv_1
xbu11n un11 u11 vdig vss sg13g2_inv_1
xbu11 ub11 un11 vdig vss sg13g2_inv_1
xbu12n un12 u12 vdig vss sg13g2_inv_1
xbu12 ub12 un12 vdig vss sg13g2_inv_1
xbu13n un13 u13 vdig vss sg13g2_inv_1
xbu13 ub13 un13 vdig vss sg13g2_inv_1
xbu14n un14 u14 vdig vss sg13g2_inv_1
xbu14 ub14 un14 vdig vss sg13g2_inv_1
xbb0n bn0 b0 vdig vss sg13g2_inv_1
xbb0 bb0 bn0 vdig vss sg13g2_inv_1
xbb1n bn1 b1 vdig vss sg13g2_inv_1
xbb1 bb1 bn1 vdig vss sg13g2_inv_1
xbb2n bn2 b2 vdig vss sg13g2_inv_1
xbb2 bb2 bn2 vdig vss sg13g2_inv_1
xbb3n bn3 b3 vdig vss sg13g2_inv_1
xbb3 bb3 bn3 vdig vss sg13g2_inv_1
xbspn spn sp vdig vss sg13g2_inv_1
xbsp spb spn vdig vss sg13g2_inv_1
xbc0n cn0 c0 vdig vss sg13g2_inv_1
xbc0 cb0 cn0 vdig vss sg13g2_inv_1
xbc1n cn1 c1 vdig vss sg13g2_inv_1
xbc1 cb1 cn1 vdig vss sg13g2_inv_1
xbc2n cn2 c2 vdig vss sg13g2_inv_1
xbc2 cb2 cn2 vdig vss sg13g2_inv_1
xbc3n cn3 c3 vdig vss sg13g2_inv_1
xbc3 cb3 cn3 vdig vss sg13g2_inv_1
xbc4n cn4 c4 vdig vss sg13g2_inv_1
xbc4 cb4 cn4 vdig vss sg13g2_inv_1
xbc5n cn5 c5 vdig vss sg13g2_inv_1
xbc5 cb5 cn5 vdig vss sg13g2_inv_1
xbc6n cn6 c6 vdig vss sg13g2_inv_1
xbc6 cb6 cn6 vdig vss sg13g2_inv_1
xben enb cmp_en vdig vss sg13g2_buf_1

* CURRENT CELLS AND SWITCHES
xarray vss vbn vbc tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14
+ tb0 tb1 tb2 tb3 tsp cell_array
xdu0 vdd vdrv vss ck ckb ub0 un0 tu0 outp outn swdrv wsw={wsw_u}
xdu1 vdd vdrv vss ck ckb ub1 un1 tu1 outp outn swdrv wsw={wsw_u}
xdu2 vdd vdrv vss ck ckb ub2 un2 tu2 outp outn swdrv wsw={wsw_u}
xdu3 vdd vdrv vss ck ckb ub3 un3 tu3 outp outn swdrv wsw={wsw_u}
xdu4 vdd vdrv vss ck ckb ub4 un4 tu4 outp outn swdrv wsw={wsw_u}
xdu5 vdd vdrv vss ck ckb ub5 un5 tu5 outp outn swdrv wsw={wsw_u}
xdu6 vdd vdrv vss ck ckb ub6 un6 tu6 outp outn swdrv wsw={wsw_u}
xdu7 vdd vdrv vss ck ckb ub7 un7 tu7 outp outn swdrv wsw={wsw_u}
xdu8 vdd vdrv vss ck ckb ub8 un8 tu8 outp outn swdrv wsw={wsw_u}
xdu9 vdd vdrv vss ck ckb ub9 un9 tu9 outp outn swdrv wsw={wsw_u}
xdu10 vdd vdrv vss ck ckb ub10 un10 tu10 outp outn swdrv wsw={wsw_u}
xdu11 vdd vdrv vss ck ckb ub11 un11 tu11 outp outn swdrv wsw={wsw_u}
xdu12 vdd vdrv vss ck ckb ub12 un12 tu12 outp outn swdrv wsw={wsw_u}
xdu13 vdd vdrv vss ck ckb ub13 un13 tu13 outp outn swdrv wsw={wsw_u}
xdu14 vdd vdrv vss ck ckb ub14 un14 tu14 outp outn swdrv wsw={wsw_u}
xdb0 vdd vdrv vss ck ckb bb0 bn0 tb0 outp outn swdrv wsw={wsw_b0}
xdb1 vdd vdrv vss ck ckb bb1 bn1 tb1 outp outn swdrv wsw={wsw_b1}
xdb2 vdd vdrv vss ck ckb bb2 bn2 tb2 outp outn swdrv wsw={wsw_b2}
xdb3 vdd vdrv vss ck ckb bb3 bn3 tb3 outp outn swdrv wsw={wsw_b3}
xdsp vdd vdrv vss ck ckb spb spn tsp outp outn swdrv wsw={wsw_sp}
xcaldac vdd vdrv vss ck ckb vbn vbc cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 outp outn caldac

* LOADS AND COMPARATOR
xload vdd vss outp outn rload
xpre vdd vdig vss vbn enb outp outn pre_p pre_n preamp
xlatch vdd vdig vss ck enb pre_p pre_n cmp latch

* WIRING
* output lines along the array, estimated from the floorplan
xwire_p outp vss cparasitic c=100f
xwire_n outn vss cparasitic c=100f
.ends azocaldac
