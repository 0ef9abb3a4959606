.subckt dco vdd vss en nbias band4 band3 band2 band1 band0 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 sub3 sub2 sub1 sub0 ckv

* ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only

* STARVING DAC
* Every leg conducts at all times, also while en is low, and the band lines and en only steer the current between
* dsum and the dump node. A band change or the enable then moves no mirror drain out of saturation and no gate
* charge onto the filtered nbias.
xdbase dbase nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=16 mult=16 $ base leg, 16 units set band 0
xsbase dsum vdd dbase vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16 $ always on, matches the bit switches
xdac0 dac0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ bit 0, a unit is a quarter of the nbias diode
xdac1 dac1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=2 mult=2 $ bit 1, a unit is a quarter of the nbias diode
xdac2 dac2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=4 mult=4 $ bit 2, a unit is a quarter of the nbias diode
xdac3 dac3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=8 mult=8 $ bit 3, a unit is a quarter of the nbias diode
xdac4 dac4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=16 mult=16 $ bit 4, a unit is a quarter of the nbias diode
xsw0 dsum band0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch scaled with its leg
xsw1 dsum band1 dac1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2 $ switch scaled with its leg
xsw2 dsum band2 dac2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4 $ switch scaled with its leg
xsw3 dsum band3 dac3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8 $ switch scaled with its leg
xsw4 dsum band4 dac4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16 $ switch scaled with its leg
xdump0 dump bandb0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as xsw0, so the leg drain sits alike either way
xdump1 dump bandb1 dac1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2 $ same as xsw1, so the leg drain sits alike either way
xdump2 dump bandb2 dac2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4 $ same as xsw2, so the leg drain sits alike either way
xdump3 dump bandb3 dac3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8 $ same as xsw3, so the leg drain sits alike either way
xdump4 dump bandb4 dac4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16 $ same as xsw4, so the leg drain sits alike either way
xsen pgate en dsum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ carries the whole DAC current
xspark pdump enb dsum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xsen, parks the dsum current in the dump while en is low

* BAND LINE INVERTERS
* One per line, placed at its switches, so that the two switches of a leg swap within one gate delay.
xbip0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the line is static between band changes
xbin0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, the line is static between band changes
xbip1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the line is static between band changes
xbin1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, the line is static between band changes
xbip2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the line is static between band changes
xbin2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, the line is static between band changes
xbip3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the line is static between band changes
xbin3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, the line is static between band changes
xbip4 bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the line is static between band changes
xbin4 bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ minimum, the line is static between band changes

* DUMP
* A replica of xsen and xpdiode takes the steered-off legs, so the dump node sits near dsum at every band. While
* en is low it takes the whole DAC current, about 0.17 mA at tt.
xdsen pdump vdd dump vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xsen, so dump follows dsum
xddiode pdump pdump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xpdiode, so dump follows dsum

* STARVING MIRRORS
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt for headroom at 1.71 V
xpoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds starving off while en low
xpcopy ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copies the DAC current 1:1
xndiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half of xpdiode, as xns is half of xps
xnoff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds starving off while en low

* RING
xps0 vp0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ 12x xpdiode, so the drawn core reaches 1 GHz at ss
xpi0 x0 x2 vp0 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt keeps the stage starved, not slewing
xni0 x0 x2 vn0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ twice minimum length for flicker noise
xns0 vn0 ngate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 12x xndiode
xps1 vp1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ 12x xpdiode, so the drawn core reaches 1 GHz at ss
xpi1 x1 x0 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt keeps the stage starved, not slewing
xni1 x1 x0 vn1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ twice minimum length for flicker noise
xns1 vn1 ngate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 12x xndiode
xps2 vp2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=1 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ 12x xpdiode, so the drawn core reaches 1 GHz at ss
xpi2 x2 x1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt keeps the stage starved, not slewing
xni2 x2 x1 vn2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ twice minimum length for flicker noise
xns2 vn2 ngate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 12x xndiode

* STOP STATE
* The ring is parked at x0 low, x1 high, x2 low, so it starts with one edge in flight when en rises.
xhold0 x0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, off while running
xhold1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, off while running
xhold2 x2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, off while running

* FINE BANK
* Every line drives its fingers through its own inverter, scaled with the finger count, so a finger sees the same
* source resistance in every unit and sub-unit. A finger is a gate on x0 over a channel tied to the inverted line.
xcp_therm15 cb_therm15 therm15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm15 cb_therm15 therm15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm15 cb_therm15 x0 cb_therm15 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm14 cb_therm14 therm14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm14 cb_therm14 therm14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm14 cb_therm14 x0 cb_therm14 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm13 cb_therm13 therm13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm13 cb_therm13 therm13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm13 cb_therm13 x0 cb_therm13 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm12 cb_therm12 therm12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm12 cb_therm12 therm12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm12 cb_therm12 x0 cb_therm12 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm11 cb_therm11 therm11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm11 cb_therm11 therm11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm11 cb_therm11 x0 cb_therm11 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm10 cb_therm10 therm10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm10 cb_therm10 therm10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm10 cb_therm10 x0 cb_therm10 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm9 cb_therm9 therm9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm9 cb_therm9 therm9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm9 cb_therm9 x0 cb_therm9 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm8 cb_therm8 therm8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm8 cb_therm8 therm8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm8 cb_therm8 x0 cb_therm8 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm7 cb_therm7 therm7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm7 cb_therm7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm7 cb_therm7 x0 cb_therm7 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm6 cb_therm6 therm6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm6 cb_therm6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm6 cb_therm6 x0 cb_therm6 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm5 cb_therm5 therm5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm5 cb_therm5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm5 cb_therm5 x0 cb_therm5 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm4 cb_therm4 therm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm4 cb_therm4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm4 cb_therm4 x0 cb_therm4 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm3 cb_therm3 therm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm3 cb_therm3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm3 cb_therm3 x0 cb_therm3 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm2 cb_therm2 therm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm2 cb_therm2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm2 cb_therm2 x0 cb_therm2 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm1 cb_therm1 therm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm1 cb_therm1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm1 cb_therm1 x0 cb_therm1 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_therm0 cb_therm0 therm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xcn_therm0 cb_therm0 therm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=16 mult=16 $ one per finger
xf_therm0 cb_therm0 x0 cb_therm0 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=16 mult=16 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_sub3 cb_sub3 sub3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8 mult=8 $ one per finger
xcn_sub3 cb_sub3 sub3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=8 mult=8 $ one per finger
xf_sub3 cb_sub3 x0 cb_sub3 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=8 mult=8 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_sub2 cb_sub2 sub2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4 mult=4 $ one per finger
xcn_sub2 cb_sub2 sub2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=4 mult=4 $ one per finger
xf_sub2 cb_sub2 x0 cb_sub2 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=4 mult=4 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_sub1 cb_sub1 sub1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2 mult=2 $ one per finger
xcn_sub1 cb_sub1 sub1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=2 mult=2 $ one per finger
xf_sub1 cb_sub1 x0 cb_sub1 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 m=2 mult=2 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB
xcp_sub0 cb_sub0 sub0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one per finger
xcn_sub0 cb_sub0 sub0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one per finger
xf_sub0 cb_sub0 x0 cb_sub0 vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ lvt halves the threshold spread, gate area as 0.42 x 0.2 holds the LSB

* SQUARING BUFFER
xbuf1p sq x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on x2
xbuf1n sq x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on x2
xbuf2p ckv sq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ drives about 45 fF
xbuf2n ckv sq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives about 45 fF
.ends
