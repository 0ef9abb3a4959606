.subckt counter_tspc vdd vss clk d qb
* PRECHARGE STAGE
xmp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair charges x in half a 1.6 GHz cycle
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as mp1
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, x only needs to fall before clk rises
* EVALUATE STAGE
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharges y within the low phase
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair discharges y early in the high phase
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as mn2
* OUTPUT STAGE
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ drives the bit's fanout of about 6 fF
xmn4 qb y n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair, kept small to limit the clk-rise glitch
xmn5 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ same as mn4
.ends counter_tspc

.subckt counter_dff vdd vss clk clkb d q
* MASTER, OPEN WHILE CLK LOW
xmn1 d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp1 d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ latch gain, sets the resolution time constant
xmn2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch gain
xmp3 n1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak feedback, overwritten by the pass gate
xmp4 m clkb n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback off while the master is open
xmn3 m clk n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback off while the master is open
xmn4 n2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak feedback
* SLAVE, OPEN WHILE CLK HIGH
xmn5 mb clk s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp5 mb clkb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp6 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ drives the output wire and next stage
xmn6 q s vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ drives the output wire and next stage
xmp7 n3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak feedback
xmp8 s clk n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback off while the slave is open
xmn7 s clkb n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ feedback off while the slave is open
xmn8 n4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak feedback
.ends counter_dff

.subckt counter vdd vss ckv fs count4 count3 count2 count1 count0 ckr
* LOCAL CLOCK BUFFER
xmpc1 ckb ckv vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ small, it is all the DCO sees
xmnc1 ckb ckv vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ small, it is all the DCO sees
xmpc2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 as=1.096 ad=1.096 ps=8.14 pd=8.14 $ fanout about 4 into the clocked gates
xmnc2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 nf=1 as=0.5481 ad=0.5481 ps=4.36 pd=4.36 $ fanout about 4 into the clocked gates

* FS RESAMPLER
* fs goes straight into the first pass gate. A buffer here would add its delay to the fs path and move the sampling instant 70 ps ahead of the ckv edge.
* The first two flops share the rising edge, so the first has a whole ckv cycle to resolve. The third runs
* on the falling edge, so ckr captures the count half a cycle clear of its change on either side.
xsync1 vdd vss ck ckb fs fsq counter_dff $ static flop, a stronger master loop was tried and resolved no faster
xsync2 vdd vss ck ckb fsq fsq2 counter_dff $ same cell, samples fsq one cycle later
xsync3 vdd vss ckb ck fsq2 ckq counter_dff $ same cell on the falling edge, drives the ckr buffer
xmpr1 ckrb ckq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives five retiming clocks
xmnr1 ckrb ckq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives five retiming clocks
xmpr2 ckr ckrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives five retiming clocks and the port
xmnr2 ckr ckrb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives five retiming clocks and the port

* COUNT FLOPS
xbit0 vdd vss ck qb0 qb0 counter_tspc
xbit1 vdd vss ck d1 qb1 counter_tspc
xbit2 vdd vss ck d2 qb2 counter_tspc
xbit3 vdd vss ck d3 qb3 counter_tspc
xbit4 vdd vss ck d4 qb4 counter_tspc
xmpq0 q0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ true output for the next-state logic
xmnq0 q0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ true output for the next-state logic
xmpq1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ true output for the next-state logic
xmnq1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ true output for the next-state logic
xmpq2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ true output for the next-state logic
xmnq2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ true output for the next-state logic
xmpq3 q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ true output for the next-state logic
xmnq3 q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ true output for the next-state logic
xmpq4 q4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ true output for the next-state logic
xmnq4 q4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ true output for the next-state logic

* CARRY CHAIN
xmpa1 nand01 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ nand01 feeds three gates
xmpa2 nand01 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ nand01 feeds three gates
xmna1 nand01 q0 na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair
xmna2 na1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair
xmpa3 c2 nand01 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ carry into bit 2
xmna3 c2 nand01 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ carry into bit 2
xmpb1 nb1 nand01 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ series pair of the nor
xmpb2 c3 qb2 nb1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ series pair of the nor
xmnb1 c3 nand01 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmnb2 c3 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmpb3 c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ complement for the bit 3 switch
xmnb3 c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for the bit 3 switch
xmpc3 nand23 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-ups
xmpc4 nand23 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-ups
xmnc3 nand23 q2 nc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair
xmnc4 nc1 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair
xmpd1 nd1 nand01 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ series pair of the nor
xmpd2 c4 nand23 nd1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ series pair of the nor
xmnd1 c4 nand01 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmnd2 c4 nand23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmpd3 c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ complement for the bit 4 switch
xmnd3 c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ complement for the bit 4 switch

* STATIC COMPLEMENTS
* The switches take their data from these static copies and never from the TSPC qb node, which floats while clk is low and would be upset by the switch charge.
xmpn1 qn1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static copy of qb
xmnn1 qn1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static copy of qb
xmpn2 qn2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static copy of qb
xmnn2 qn2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static copy of qb
xmpn3 qn3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static copy of qb
xmnn3 qn3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static copy of qb
xmpn4 qn4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static copy of qb
xmnn4 qn4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static copy of qb

* TOGGLE SWITCHES
xmnh1 q1 qb0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmph1 q1 q0 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnt1 qn1 q0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmpt1 qn1 qb0 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnh2 q2 nand01 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmph2 q2 c2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnt2 qn2 c2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmpt2 qn2 nand01 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnh3 q3 c3b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmph3 q3 c3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnt3 qn3 c3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmpt3 qn3 c3b d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnh4 q4 c4b d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmph4 q4 c4 d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmnt4 qn4 c4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input
xmpt4 qn4 c4b d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch into one flop input

* RETIMING
xret4 vdd vss ckr ckrb q4 count4 counter_dff
xret3 vdd vss ckr ckrb q3 count3 counter_dff
xret2 vdd vss ckr ckrb q2 count2 counter_dff
xret1 vdd vss ckr ckrb q1 count1 counter_dff
xret0 vdd vss ckr ckrb q0 count0 counter_dff

* WIRE LOADS
cw_count4 count4 vss 3f $ wire estimate
cw_count3 count3 vss 3f $ wire estimate
cw_count2 count2 vss 3f $ wire estimate
cw_count1 count1 vss 3f $ wire estimate
cw_count0 count0 vss 3f $ wire estimate
cw_ckr ckr vss 3f $ wire estimate
.ends counter
