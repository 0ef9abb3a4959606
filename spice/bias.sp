.subckt bias vdd vss en fast nbias pbias

* ENABLE INVERTER
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only

* BETA MULTIPLIER
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt for headroom at 1.71 V cold, L=4 for supply rejection
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matches xp1
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit, long for low lambda
xm2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units, K = 4
xr rs vss vss sky130_fd_pr__res_high_po_0p69 l=18 $ about 9 k, beta share near 9.5 uA at tt

* START-UP
xsup su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak pull-up, sub-uA
xsdet su ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ overpowers the pull-up once ng rises
xkick pg su ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ pulls pg toward ng until the core conducts
xsoff su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, holds the kick off

* CTAT BRANCH
xp6 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ copies the beta current into xma
xma nb na vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide, near weak inversion for a steep VGS slope
xmb pc nb na vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt keeps nb clear of vdd at ss cold
xr3 na vss vss sky130_fd_pr__res_high_po_0p35 l=125 $ about 125 k, VGS/R share near 5.3 uA, length sets the temperature slope
xp4 pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same unit as the beta mirror

* SUM AND NMOS REFERENCE
xp3 nd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ PTAT share, 1:1
xp5 nd pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ CTAT share, 1:1
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ reference diode that the DAC mirrors
xrn nd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ about 740 k, 70 kHz with xcn alone
xswn nd swgate nbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt and wide, body effect at 0.9 V leaves little overdrive at ss cold
xcn vss nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ about 3 pF, small enough for Iref to slew it
xdmn nbias dumgate nbias vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.15 nf=1 as=1.233 ad=1.233 ps=9.08 pd=9.08 $ dummy, a little over half of xswn because xcn takes more than half of its channel charge

* PMOS REFERENCE
xp7 nw pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ PTAT share, 1:1
xp8 nw pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ CTAT share, 1:1
xmw nw nw vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ wide for about 0.1 V of overdrive
xmn pd nw vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ stays saturated with pd near 0.3 V
xmp pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference diode for PMOS mirrors
xrp pd pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ same filter as nbias
xswp pd swgate pbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nmos because pbias sits near 0.3 V
xcp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ about 3 pF to vdd
xdmp pbias dumgate pbias vss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 as=0.307 ad=0.307 ps=2.7 pd=2.7 $ dummy, a little over half of xswp as for xdmn

* SWITCH DRIVE
* The switches get a sharp edge from this chain whatever the edge on fast, because the share of xswn's
* channel charge that lands on nbias grows as its gate edge slows. dumgate must rise only after the switches
* are off. It rises as swgate falls through about 0.9 V, where xswn is far off and xswp is already above 1 Mohm.
xf1p fast1 fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xf1n fast1 fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only
xf2p fast2 fast1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xf2n fast2 fast1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only
xf3p fast3 fast2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xf3n fast3 fast2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only
xsgp swgate fast3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives both switch gates
xsgn swgate fast3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sharp fall into both switch gates, about 40 ps at tt
xdgp dumgate swgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ logic only
xdgn dumgate swgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ logic only

* POWER-DOWN
xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xoffpc pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xoffng ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, a floating nb leaves xmb conducting
xoffnw nw enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the filter and DAC gates quickly
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fills the filter quickly
xoffpd pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* WIRE LOADS
cwn nbias vss 5f $ wire estimate
cwp pbias vss 5f $ wire estimate
.ends
