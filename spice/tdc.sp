.subckt tdc vdd vss ckv fref dither3 dither2 dither1 dither0 fs
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* REFERENCE BUFFER
xpf1 frefb fref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, sharpens the slow fref edge
xnf1 frefb fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, sharpens the slow fref edge
xpf2 frefd frefb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the gate and the window line
xnf2 frefd frefb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the gate and the window line

* INPUT GATE
* The gate opens on fref and closes a few gate delays after the sampling clock, so the
* chain runs only inside the window. The edge made by opening leaves stage 47 before fs.
xpg1 gate ckv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ ckv load on the dco kept small
xpg2 gate frefd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the ckv leg
xpg3 gate lateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the ckv leg
xng1 gate ckv ng1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ stack of three, sized up
xng2 ng1 frefd ng2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ stack of three, sized up
xng3 ng2 lateb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ stack of three, sized up
xpg c0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a chain inverter
xng c0 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a chain inverter

* DELAY CHAIN
xs0 vdd vss c0 m0 c1 tdc_stage
xs1 vdd vss c1 m1 c2 tdc_stage
xs2 vdd vss c2 m2 c3 tdc_stage
xs3 vdd vss c3 m3 c4 tdc_stage
xs4 vdd vss c4 m4 c5 tdc_stage
xs5 vdd vss c5 m5 c6 tdc_stage
xs6 vdd vss c6 m6 c7 tdc_stage
xs7 vdd vss c7 m7 c8 tdc_stage
xs8 vdd vss c8 m8 c9 tdc_stage
xs9 vdd vss c9 m9 c10 tdc_stage
xs10 vdd vss c10 m10 c11 tdc_stage
xs11 vdd vss c11 m11 c12 tdc_stage
xs12 vdd vss c12 m12 c13 tdc_stage
xs13 vdd vss c13 m13 c14 tdc_stage
xs14 vdd vss c14 m14 c15 tdc_stage
xs15 vdd vss c15 m15 c16 tdc_stage
xs16 vdd vss c16 m16 c17 tdc_stage
xs17 vdd vss c17 m17 c18 tdc_stage
xs18 vdd vss c18 m18 c19 tdc_stage
xs19 vdd vss c19 m19 c20 tdc_stage
xs20 vdd vss c20 m20 c21 tdc_stage
xs21 vdd vss c21 m21 c22 tdc_stage
xs22 vdd vss c22 m22 c23 tdc_stage
xs23 vdd vss c23 m23 c24 tdc_stage
xs24 vdd vss c24 m24 c25 tdc_stage
xs25 vdd vss c25 m25 c26 tdc_stage
xs26 vdd vss c26 m26 c27 tdc_stage
xs27 vdd vss c27 m27 c28 tdc_stage
xs28 vdd vss c28 m28 c29 tdc_stage
xs29 vdd vss c29 m29 c30 tdc_stage
xs30 vdd vss c30 m30 c31 tdc_stage
xs31 vdd vss c31 m31 c32 tdc_stage
xs32 vdd vss c32 m32 c33 tdc_stage
xs33 vdd vss c33 m33 c34 tdc_stage
xs34 vdd vss c34 m34 c35 tdc_stage
xs35 vdd vss c35 m35 c36 tdc_stage
xs36 vdd vss c36 m36 c37 tdc_stage
xs37 vdd vss c37 m37 c38 tdc_stage
xs38 vdd vss c38 m38 c39 tdc_stage
xs39 vdd vss c39 m39 c40 tdc_stage
xs40 vdd vss c40 m40 c41 tdc_stage
xs41 vdd vss c41 m41 c42 tdc_stage
xs42 vdd vss c42 m42 c43 tdc_stage
xs43 vdd vss c43 m43 c44 tdc_stage
xs44 vdd vss c44 m44 c45 tdc_stage
xs45 vdd vss c45 m45 c46 tdc_stage
xs46 vdd vss c46 m46 c47 tdc_stage
xs47 vdd vss c47 m47 c48 tdc_stage

* SAMPLERS
xff0 vdd vss clk_a c1 m0 q0 saff
xff1 vdd vss clk_a c2 m1 q1 saff
xff2 vdd vss clk_a c3 m2 q2 saff
xff3 vdd vss clk_a c4 m3 q3 saff
xff4 vdd vss clk_a c5 m4 q4 saff
xff5 vdd vss clk_a c6 m5 q5 saff
xff6 vdd vss clk_a c7 m6 q6 saff
xff7 vdd vss clk_a c8 m7 q7 saff
xff8 vdd vss clk_a c9 m8 q8 saff
xff9 vdd vss clk_a c10 m9 q9 saff
xff10 vdd vss clk_a c11 m10 q10 saff
xff11 vdd vss clk_a c12 m11 q11 saff
xff12 vdd vss clk_b c13 m12 q12 saff
xff13 vdd vss clk_b c14 m13 q13 saff
xff14 vdd vss clk_b c15 m14 q14 saff
xff15 vdd vss clk_b c16 m15 q15 saff
xff16 vdd vss clk_b c17 m16 q16 saff
xff17 vdd vss clk_b c18 m17 q17 saff
xff18 vdd vss clk_b c19 m18 q18 saff
xff19 vdd vss clk_b c20 m19 q19 saff
xff20 vdd vss clk_b c21 m20 q20 saff
xff21 vdd vss clk_b c22 m21 q21 saff
xff22 vdd vss clk_b c23 m22 q22 saff
xff23 vdd vss clk_b c24 m23 q23 saff
xff24 vdd vss clk_c c25 m24 q24 saff
xff25 vdd vss clk_c c26 m25 q25 saff
xff26 vdd vss clk_c c27 m26 q26 saff
xff27 vdd vss clk_c c28 m27 q27 saff
xff28 vdd vss clk_c c29 m28 q28 saff
xff29 vdd vss clk_c c30 m29 q29 saff
xff30 vdd vss clk_c c31 m30 q30 saff
xff31 vdd vss clk_c c32 m31 q31 saff
xff32 vdd vss clk_c c33 m32 q32 saff
xff33 vdd vss clk_c c34 m33 q33 saff
xff34 vdd vss clk_c c35 m34 q34 saff
xff35 vdd vss clk_c c36 m35 q35 saff
xff36 vdd vss clk_d c37 m36 q36 saff
xff37 vdd vss clk_d c38 m37 q37 saff
xff38 vdd vss clk_d c39 m38 q38 saff
xff39 vdd vss clk_d c40 m39 q39 saff
xff40 vdd vss clk_d c41 m40 q40 saff
xff41 vdd vss clk_d c42 m41 q41 saff
xff42 vdd vss clk_d c43 m42 q42 saff
xff43 vdd vss clk_d c44 m43 q43 saff
xff44 vdd vss clk_d c45 m44 q44 saff
xff45 vdd vss clk_d c46 m45 q45 saff
xff46 vdd vss clk_d c47 m46 q46 saff
xff47 vdd vss clk_d c48 m47 q47 saff

* WINDOW DELAY
* The first stage carries the sampling dither.
xw0 vdd vss frefd w1 dither3 dither2 dither1 dither0 tdc_dither
xw1 vdd vss w1 w2 tdc_window
xw2 vdd vss w2 w3 tdc_window
xw3 vdd vss w3 w4 tdc_window
xw4 vdd vss w4 w5 tdc_window
xw5 vdd vss w5 w6 tdc_window
xw6 vdd vss w6 w7 tdc_window
xw7 vdd vss w7 w8 tdc_window
xw8 vdd vss w8 w9 tdc_window
xw9 vdd vss w9 w10 tdc_window
xw10 vdd vss w10 w11 tdc_window
xw11 vdd vss w11 w12 tdc_window
xw12 vdd vss w12 w13 tdc_window
xw13 vdd vss w13 w14 tdc_window
xw14 vdd vss w14 w15 tdc_window
xw15 vdd vss w15 w16 tdc_window
xw16 vdd vss w16 w17 tdc_window
xw17 vdd vss w17 w18 tdc_window
xw18 vdd vss w18 w19 tdc_window
xw19 vdd vss w19 w20 tdc_window
xw20 vdd vss w20 w21 tdc_window
xw21 vdd vss w21 w22 tdc_window
xw22 vdd vss w22 w23 tdc_window
xw23 vdd vss w23 w24 tdc_window
xw24 vdd vss w24 w25 tdc_window
xw25 vdd vss w25 w26 tdc_window
xw26 vdd vss w26 w27 tdc_window

* SAMPLING CLOCK TREE
xpr root w27 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives five branch inverters
xnr root w27 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives five branch inverters
xpba clk_a root vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twelve flop clocks and wire
xnba clk_a root vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ twelve flop clocks and wire
xpbb clk_b root vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twelve flop clocks and wire
xnbb clk_b root vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ twelve flop clocks and wire
xpbc clk_c root vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twelve flop clocks and wire
xnbc clk_c root vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ twelve flop clocks and wire
xpbd clk_d root vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twelve flop clocks and wire
xnbd clk_d root vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ twelve flop clocks and wire
xpbfs fs root vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ scaled to its load to match the branch delay
xnbfs fs root vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ scaled to its load to match the branch delay

* GATE RELEASE
xpl1 late1 root vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, delay only
xnl1 late1 root vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, delay only
xpl2 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, delay only
xnl2 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, delay only
xpl3 late3 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, delay only
xnl3 late3 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, delay only
xpl4 lateb late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, delay only
xnl4 lateb late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, delay only

* WIRE LOADS
cw_a clk_a vss 6f $ wire estimate, clock branch over twelve flops
cw_b clk_b vss 6f $ wire estimate, clock branch over twelve flops
cw_c clk_c vss 6f $ wire estimate, clock branch over twelve flops
cw_d clk_d vss 6f $ wire estimate, clock branch over twelve flops
cw_fs fs vss 5f $ wire estimate
.ends tdc

.subckt tdc_stage vdd vss in mid out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ sets the step with the flop load
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sets the step with the flop load
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ sets the step with the flop load
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sets the step with the flop load
.ends tdc_stage

.subckt tdc_window vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same inverter as the chain
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same inverter as the chain
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same inverter as the chain
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same inverter as the chain
xc1 vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ gate load, two chain steps a stage
xc2 vss out vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ gate load, two chain steps a stage
.ends tdc_window

.subckt tdc_dither vdd vss in out dither3 dither2 dither1 dither0
* WINDOW STAGE
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same inverter as the chain
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same inverter as the chain, pulls the loaded node down
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same inverter as the chain
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same inverter as the chain
xc1 vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ gate load, two chain steps a stage
xc2 vss out vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ gate load, two chain steps a stage

* CONTROL DRIVERS
* Each bit's control carries the charge of its units whenever mid switches, so its inverter
* is scaled with the units, 0.42 um of each device a unit. With a minimum pfet on every bit,
* the step from code 7 to 8 came out 1.6 times the others.
xpd3 ctl3 dither3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ eight units, holds the units off
xnd3 ctl3 dither3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ eight units, holds the units on
xpd2 ctl2 dither2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ four units, holds the units off
xnd2 ctl2 dither2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ four units, holds the units on
xpd1 ctl1 dither1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two units, holds the units off
xnd1 ctl1 dither1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two units, holds the units on
xpd0 ctl0 dither0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, holds the unit off
xnd0 ctl0 dither0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one unit, holds the unit on

* SWITCHED LOADS
* A unit is an nfet gate on mid with its source and drain on the bit's control. With the
* control low the channel is there while mid falls through the upper part of its swing, as
* for the gate loads. With the control high the channel never forms. The code changes while
* fref is high and mid is low, where no unit has a channel, and a change of all four bits
* then kicks mid by about 0.36 V, which the next inverter does not pass.
xu0 ctl0 mid ctl0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 1/16 chain step at tt, ss and ff
xu1a ctl1 mid ctl1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu1b ctl1 mid ctl1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu2a ctl2 mid ctl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu2b ctl2 mid ctl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu2c ctl2 mid ctl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu2d ctl2 mid ctl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3a ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3b ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3c ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3d ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3e ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3f ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3g ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
xu3h ctl3 mid ctl3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same unit, binary weight by count
.ends tdc_dither
