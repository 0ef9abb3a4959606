.subckt refbuf vdd vss ref_in fref
* INPUT STAGE
xmp1 n1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ slow input edge, small crowbar current
xmn1 n1 ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 as=0.1827 ad=0.1827 ps=1.84 pd=1.84 $ slow input edge, small crowbar current

* TAPER
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ sharpens the first stage's slow edge
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ sharpens the first stage's slow edge
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 as=1.218 ad=1.218 ps=8.98 pd=8.98 $ fanout about 3
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ fanout about 3
xmp4 fref n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=1 as=3.654 ad=3.654 ps=25.78 pd=25.78 $ keeps the rise under 100 ps into 40 fF at ss
xmn4 fref n3 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 nf=1 as=1.827 ad=1.827 ps=13.18 pd=13.18 $ keeps the rise under 100 ps into 40 fF at ss

cw_fref fref vss 5f $ wire estimate
.ends refbuf
