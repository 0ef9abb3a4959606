.subckt outbuf vdd vss ckv clk_en clk_out
* LOCAL CLOCK
* The latches hang on ckv_inv and ckv_buf, so on ckv they add only this inverter's 0.84 um of gate, and the NAND adds
* 1.10 um. The 1.94 um in all compares with 1.89 um for the plain first inverter of the buffer without an enable, and
* ckv_load_ff reads 2.52 fF at tt against 2.40 fF for that buffer.
xmpc1 ckv_inv ckv vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, load on the DCO
xmnc1 ckv_inv ckv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, load on the DCO
xmpc2 ckv_buf ckv_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives eight latch gates
xmnc2 ckv_buf ckv_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives eight latch gates

* SYNCHRONISER, A FLOP ON THE FALLING CKV EDGE
* clk_en comes from the reference domain. Its first latch can go metastable when clk_en changes right as ckv falls,
* and it then has a whole ckv period to resolve before the second flop samples it. A single flop was tried first, and
* at ss enable edges bisected to within a few fs of its decision point let pulses as short as 175 ps through.
xmn10 clk_en ckv_buf sync_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv high
xmp10 clk_en ckv_inv sync_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv high
xmn11 sync_master_n sync_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmp11 sync_master_n sync_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmn12 sync_master_keep_n sync_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmn13 sync_master ckv_inv sync_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp12 sync_master_keep_p sync_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp13 sync_master ckv_buf sync_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper

xmn14 sync_master_n ckv_inv sync_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv low
xmp14 sync_master_n ckv_buf sync_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv low
xmn15 sync sync_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmp15 sync sync_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmn16 sync_slave_keep_n sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmn17 sync_slave ckv_buf sync_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp16 sync_slave_keep_p sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp17 sync_slave ckv_inv sync_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper

* GATING FLOP, ALSO ON THE FALLING CKV EDGE
* Its second latch is the gating latch. It is transparent while ckv is low and holds while ckv is high, so gate
* changes only while ckv holds the NAND's output high.
* The latches have no reset, and the DCO parks ckv low. Until ckv has run for two periods with clk_en low they can
* still hold a one, from power-up or from before the DCO stopped, and up to two pulses then leave when it starts.
xmn20 sync ckv_buf gate_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv high
xmp20 sync ckv_inv gate_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv high
xmn21 gate_master_n gate_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmp21 gate_master_n gate_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, drives one pass gate and a keeper
xmn22 gate_master_keep_n gate_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmn23 gate_master ckv_inv gate_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp22 gate_master_keep_p gate_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp23 gate_master ckv_buf gate_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper

xmn24 gate_master_n ckv_inv gate_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv low
xmp24 gate_master_n ckv_buf gate_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, passes while ckv low
xmn25 gate gate_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives the NAND's gate pair
xmp25 gate gate_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives the NAND's gate pair
xmn26 gate_slave_keep_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmn27 gate_slave ckv_buf gate_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp26 gate_slave_keep_p gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper
xmp27 gate_slave ckv_inv gate_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum keeper

* NAND OF CKV AND GATE
xmp1 n1 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 nf=1 as=0.1972 ad=0.1972 ps=1.94 pd=1.94 $ 2.4 times the stack's 0.28 um, centres the duty cycle over the corners
xmn1 n1 ckv n1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, next to n1, so ckv sets the edge
xmpg n1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only holds n1 high while disabled
xmng n1_stack gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice xmn1, so the stack stays quick

* TAPERED CHAIN
* The NAND and three inverters keep about the same p to n strength ratio and an even count of inversions, so the rise
* and fall skews cancel in pairs and clk_out follows ckv's duty cycle.
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ fanout about 3.3
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 as=0.3045 ad=0.3045 ps=2.68 pd=2.68 $ fanout about 3.3
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58 $ fanout about 3.3
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ fanout about 3.3
xmp4 clk_out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=1 as=6.09 ad=6.09 ps=42.58 pd=42.58 $ drives about 130 fF with fanout about 3
xmn4 clk_out n3 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=1 as=3.045 ad=3.045 ps=21.58 pd=21.58 $ drives about 130 fF with fanout about 3

cw_clk_out clk_out vss 5f $ wire estimate
.ends outbuf
