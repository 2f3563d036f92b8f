* CALDAC: seven binary-weighted sources and their drivers
.subckt caldac vdd vdrv vdig vss ck vbn vbc c0 c1 c2 c3 c4 c5 c6 outp outn
* SWITCH WIDTHS
.param wsw_c0=0.3u wsw_c1=0.3u wsw_c2=0.3u wsw_c3=0.3u wsw_c4=0.6u wsw_c5=1u wsw_c6=2u

* SOURCES
xsources vss vbn vbc tc0 tc1 tc2 tc3 tc4 tc5 tc6 caldac_array

* DRIVERS
* switch width follows the bit current, as for the main cells
xd0 vdd vdrv vdig vss ck c0 tc0 outp outn swdrv wsw={wsw_c0}
xd1 vdd vdrv vdig vss ck c1 tc1 outp outn swdrv wsw={wsw_c1}
xd2 vdd vdrv vdig vss ck c2 tc2 outp outn swdrv wsw={wsw_c2}
xd3 vdd vdrv vdig vss ck c3 tc3 outp outn swdrv wsw={wsw_c3}
xd4 vdd vdrv vdig vss ck c4 tc4 outp outn swdrv wsw={wsw_c4}
xd5 vdd vdrv vdig vss ck c5 tc5 outp outn swdrv wsw={wsw_c5}
xd6 vdd vdrv vdig vss ck c6 tc6 outp outn swdrv wsw={wsw_c6}
.ends caldac
