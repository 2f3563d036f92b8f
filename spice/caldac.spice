* CALDAC: seven binary-weighted sources and their drivers
.subckt caldac vdd vdrv vss ck ckb vbn vbc c0 c1 c2 c3 c4 c5 c6
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 outp outn
* SWITCH WIDTHS
.param wsw_c0=0.3u wsw_c1=0.3u wsw_c2=0.3u wsw_c3=0.3u wsw_c4=0.6u wsw_c5=1u wsw_c6=2u

* SOURCES
xsources vss vbn vbc tc0 tc1 tc2 tc3 tc4 tc5 tc6 caldac_array

* DRIVERS
* switch width follows the bit current, as for the main cells
xd0 vdd vdrv vss ck ckb c0 cn0 tc0 outp outn swdrv wsw={wsw_c0}
xd1 vdd vdrv vss ck ckb c1 cn1 tc1 outp outn swdrv wsw={wsw_c1}
xd2 vdd vdrv vss ck ckb c2 cn2 tc2 outp outn swdrv wsw={wsw_c2}
xd3 vdd vdrv vss ck ckb c3 cn3 tc3 outp outn swdrv wsw={wsw_c3}
xd4 vdd vdrv vss ck ckb c4 cn4 tc4 outp outn swdrv wsw={wsw_c4}
xd5 vdd vdrv vss ck ckb c5 cn5 tc5 outp outn swdrv wsw={wsw_c5}
xd6 vdd vdrv vss ck ckb c6 cn6 tc6 outp outn swdrv wsw={wsw_c6}
.ends caldac
