* two fingers of a ring device, turned opposite ways, one bank line of three fingers, and a lone switch
.subckt ring vdd vss a y en
X0 y a vp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=10 as=2.0 ps=20 w=9 l=0.5
X1 vp a y vdd sky130_fd_pr__pfet_01v8_lvt ad=4.0 pd=40 as=0.5 ps=5 w=9 l=0.5
X2 cb y cb vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=3.0 ps=30
+ w=0.55 l=0.15
X3 cb y cb vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.55 l=0.15
X4 cb y cb vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=0.55 l=0.15
X5 y en vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 y a vp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=10 as=2.0 ps=20 w=8 l=0.5
C0 y vss 1.5e-15
C1 y cb 2e-16
.ends ring
