.subckt outbuf vdd vss ckv clk_out
* TAPERED CHAIN
* Every stage has the same p to n ratio and an even count of stages, so the rise and fall skews cancel in pairs and the duty cycle follows ckv.
xmp1 n1 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ small load on the DCO
xmn1 n1 ckv vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ small load on the DCO
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ fanout about 3
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ fanout about 3
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=1 as=2.436 ad=2.436 ps=17.38 pd=17.38 $ fanout about 3
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 as=1.218 ad=1.218 ps=8.98 pd=8.98 $ fanout about 3
xmp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=1 as=6.09 ad=6.09 ps=42.58 pd=42.58 $ drives about 130 fF with fanout about 3
xmn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=1 as=3.045 ad=3.045 ps=21.58 pd=21.58 $ drives about 130 fF with fanout about 3

cw_clk_out clk_out vss 5f $ wire estimate
.ends outbuf
