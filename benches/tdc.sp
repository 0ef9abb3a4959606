* tdc testbench

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE, 50 MHz with 1 ns edges
vfref fref_src 0 pwl(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0 22n 0 23n {vdd} 32n {vdd} 33n 0 42n 0 43n {vdd} 52n {vdd} 53n 0 62n 0 63n {vdd} 72n {vdd} 73n 0 82n 0 83n {vdd} 92n {vdd} 93n 0)
rfref fref_src fref 50

* DCO CLOCK, 50 ps edges
* Cycle 1 holds ckv high through the gate opening, then drops it, so one rising and one
* falling edge cross the whole chain. Cycles 2 to 4 carry single edges at known times.
* From 70 ns ckv runs at 1 GHz for the power figure.
vckv ckv_src 0 pwl(0 {vdd} 3.300n {vdd} 3.350n 0 23.500n 0 23.550n {vdd} 35.000n {vdd} 35.050n 0 44.500n 0 44.550n {vdd} 64.000n {vdd} 64.050n 0 70.000n 0 70.050n {vdd} 70.500n {vdd} 70.550n 0 71.000n 0 71.050n {vdd} 71.500n {vdd} 71.550n 0 72.000n 0 72.050n {vdd} 72.500n {vdd} 72.550n 0 73.000n 0 73.050n {vdd} 73.500n {vdd} 73.550n 0 74.000n 0 74.050n {vdd} 74.500n {vdd} 74.550n 0 75.000n 0 75.050n {vdd} 75.500n {vdd} 75.550n 0 76.000n 0 76.050n {vdd} 76.500n {vdd} 76.550n 0 77.000n 0 77.050n {vdd} 77.500n {vdd} 77.550n 0 78.000n 0 78.050n {vdd} 78.500n {vdd} 78.550n 0 79.000n 0 79.050n {vdd} 79.500n {vdd} 79.550n 0 80.000n 0 80.050n {vdd} 80.500n {vdd} 80.550n 0 81.000n 0 81.050n {vdd} 81.500n {vdd} 81.550n 0 82.000n 0 82.050n {vdd} 82.500n {vdd} 82.550n 0 83.000n 0 83.050n {vdd} 83.500n {vdd} 83.550n 0 84.000n 0 84.050n {vdd} 84.500n {vdd} 84.550n 0 85.000n 0 85.050n {vdd} 85.500n {vdd} 85.550n 0 86.000n 0 86.050n {vdd} 86.500n {vdd} 86.550n 0 87.000n 0 87.050n {vdd} 87.500n {vdd} 87.550n 0 88.000n 0 88.050n {vdd} 88.500n {vdd} 88.550n 0 89.000n 0 89.050n {vdd} 89.500n {vdd} 89.550n 0 90.000n 0 90.050n {vdd} 90.500n {vdd} 90.550n 0 91.000n 0 91.050n {vdd} 91.500n {vdd} 91.550n 0 92.000n 0 92.050n {vdd} 92.500n {vdd} 92.550n 0 93.000n 0 93.050n {vdd} 93.500n {vdd} 93.550n 0 94.000n 0 94.050n {vdd} 94.500n {vdd} 94.550n 0 95.000n 0 95.050n {vdd} 95.500n {vdd} 95.550n 0 96.000n 0 96.050n {vdd} 96.500n {vdd} 96.550n 0 97.000n 0 97.050n {vdd} 97.500n {vdd} 97.550n 0 98.000n 0 98.050n {vdd} 98.500n {vdd} 98.550n 0 99.000n 0 99.050n {vdd} 99.500n {vdd} 99.550n 0 100.000n 0 100.050n {vdd} 100.500n {vdd} 100.550n 0 101.000n 0 101.050n {vdd} 101.500n {vdd} 101.550n 0 102.000n 0 102.050n {vdd} 102.500n {vdd} 102.550n 0 103.000n 0 103.050n {vdd} 103.500n {vdd} 103.550n 0 104.000n 0 104.050n {vdd} 104.500n {vdd} 104.550n 0)
rckv ckv_src ckv 500

* DITHER CODE, through the logic's output cells
* Code 0 in cycles 1 and 2, 15 in cycles 3 and 4 and 0 again in cycle 5, each set 1 ns or more
* after fs as the logic sets it.
vdither3 dither3_src 0 pwl(0 0 28.500n 0 28.600n {vdd} 68.500n {vdd} 68.600n 0)
vdither2 dither2_src 0 pwl(0 0 28.500n 0 28.600n {vdd} 68.500n {vdd} 68.600n 0)
vdither1 dither1_src 0 pwl(0 0 28.500n 0 28.600n {vdd} 68.500n {vdd} 68.600n 0)
vdither0 dither0_src 0 pwl(0 0 28.500n 0 28.600n {vdd} 68.500n {vdd} 68.600n 0)
xdither3 dither3_src vss vss vdd vdd dither3 sky130_fd_sc_hd__buf_2
xdither2 dither2_src vss vss vdd vdd dither2 sky130_fd_sc_hd__buf_2
xdither1 dither1_src vss vss vdd vdd dither1 sky130_fd_sc_hd__buf_2
xdither0 dither0_src vss vss vdd vdd dither0 sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vdd vss ckv fref dither3 dither2 dither1 dither0 fs
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ tdc

* LOADS
xlfs fs vss vss vdd vdd fs_buf sky130_fd_sc_hd__buf_2
xlfs_tspc fs vss vss vdd vdd fs_inv sky130_fd_sc_hd__inv_2 $ stands for the counter's TSPC clock input
xlq0 q0 vss vss vdd vdd qb0 sky130_fd_sc_hd__buf_2
xlq1 q1 vss vss vdd vdd qb1 sky130_fd_sc_hd__buf_2
xlq2 q2 vss vss vdd vdd qb2 sky130_fd_sc_hd__buf_2
xlq3 q3 vss vss vdd vdd qb3 sky130_fd_sc_hd__buf_2
xlq4 q4 vss vss vdd vdd qb4 sky130_fd_sc_hd__buf_2
xlq5 q5 vss vss vdd vdd qb5 sky130_fd_sc_hd__buf_2
xlq6 q6 vss vss vdd vdd qb6 sky130_fd_sc_hd__buf_2
xlq7 q7 vss vss vdd vdd qb7 sky130_fd_sc_hd__buf_2
xlq8 q8 vss vss vdd vdd qb8 sky130_fd_sc_hd__buf_2
xlq9 q9 vss vss vdd vdd qb9 sky130_fd_sc_hd__buf_2
xlq10 q10 vss vss vdd vdd qb10 sky130_fd_sc_hd__buf_2
xlq11 q11 vss vss vdd vdd qb11 sky130_fd_sc_hd__buf_2
xlq12 q12 vss vss vdd vdd qb12 sky130_fd_sc_hd__buf_2
xlq13 q13 vss vss vdd vdd qb13 sky130_fd_sc_hd__buf_2
xlq14 q14 vss vss vdd vdd qb14 sky130_fd_sc_hd__buf_2
xlq15 q15 vss vss vdd vdd qb15 sky130_fd_sc_hd__buf_2
xlq16 q16 vss vss vdd vdd qb16 sky130_fd_sc_hd__buf_2
xlq17 q17 vss vss vdd vdd qb17 sky130_fd_sc_hd__buf_2
xlq18 q18 vss vss vdd vdd qb18 sky130_fd_sc_hd__buf_2
xlq19 q19 vss vss vdd vdd qb19 sky130_fd_sc_hd__buf_2
xlq20 q20 vss vss vdd vdd qb20 sky130_fd_sc_hd__buf_2
xlq21 q21 vss vss vdd vdd qb21 sky130_fd_sc_hd__buf_2
xlq22 q22 vss vss vdd vdd qb22 sky130_fd_sc_hd__buf_2
xlq23 q23 vss vss vdd vdd qb23 sky130_fd_sc_hd__buf_2
xlq24 q24 vss vss vdd vdd qb24 sky130_fd_sc_hd__buf_2
xlq25 q25 vss vss vdd vdd qb25 sky130_fd_sc_hd__buf_2
xlq26 q26 vss vss vdd vdd qb26 sky130_fd_sc_hd__buf_2
xlq27 q27 vss vss vdd vdd qb27 sky130_fd_sc_hd__buf_2
xlq28 q28 vss vss vdd vdd qb28 sky130_fd_sc_hd__buf_2
xlq29 q29 vss vss vdd vdd qb29 sky130_fd_sc_hd__buf_2
xlq30 q30 vss vss vdd vdd qb30 sky130_fd_sc_hd__buf_2
xlq31 q31 vss vss vdd vdd qb31 sky130_fd_sc_hd__buf_2
xlq32 q32 vss vss vdd vdd qb32 sky130_fd_sc_hd__buf_2
xlq33 q33 vss vss vdd vdd qb33 sky130_fd_sc_hd__buf_2
xlq34 q34 vss vss vdd vdd qb34 sky130_fd_sc_hd__buf_2
xlq35 q35 vss vss vdd vdd qb35 sky130_fd_sc_hd__buf_2
xlq36 q36 vss vss vdd vdd qb36 sky130_fd_sc_hd__buf_2
xlq37 q37 vss vss vdd vdd qb37 sky130_fd_sc_hd__buf_2
xlq38 q38 vss vss vdd vdd qb38 sky130_fd_sc_hd__buf_2
xlq39 q39 vss vss vdd vdd qb39 sky130_fd_sc_hd__buf_2
xlq40 q40 vss vss vdd vdd qb40 sky130_fd_sc_hd__buf_2
xlq41 q41 vss vss vdd vdd qb41 sky130_fd_sc_hd__buf_2
xlq42 q42 vss vss vdd vdd qb42 sky130_fd_sc_hd__buf_2
xlq43 q43 vss vss vdd vdd qb43 sky130_fd_sc_hd__buf_2
xlq44 q44 vss vss vdd vdd qb44 sky130_fd_sc_hd__buf_2
xlq45 q45 vss vss vdd vdd qb45 sky130_fd_sc_hd__buf_2
xlq46 q46 vss vss vdd vdd qb46 sky130_fd_sc_hd__buf_2
xlq47 q47 vss vss vdd vdd qb47 sky130_fd_sc_hd__buf_2

.option method=trap klu
.tran 10p 105n

* SPAN AND WINDOW, cycle 1
.meas tran t_fref when v(fref)='vdd/2' rise=1
.meas tran t_fs when v(fs)='vdd/2' rise=1
.meas tran t_in_rise when v(xdut.c0)='vdd/2' rise=1
.meas tran t_out_rise when v(xdut.c48)='vdd/2' rise=1
.meas tran t_in_fall when v(xdut.c0)='vdd/2' fall=1
.meas tran t_out_fall when v(xdut.c48)='vdd/2' fall=1
.meas tran span_rise_ps param='(t_out_rise-t_in_rise)*1e12'
.meas tran span_fall_ps param='(t_out_fall-t_in_fall)*1e12'
.meas tran chain_ps param='min(span_rise_ps,span_fall_ps)'
.meas tran step_ps param='chain_ps/48'
.meas tran window_ps param='(t_fs-t_fref)*1e12'
.meas tran input_delay_ps param='(t_in_rise-t_fref)*1e12'
.meas tran window_margin_ps param='(t_fs-t_out_rise)*1e12'
.meas tran t_clk_a when v(xdut.clk_a)='vdd/2' rise=1
.meas tran t_clk_d when v(xdut.clk_d)='vdd/2' rise=1
.meas tran skew_a_ps param='(t_clk_a-t_fs)*1e12'
.meas tran skew_d_ps param='(t_clk_d-t_fs)*1e12'

* KNOWN ANSWERS, cycles 2 to 4
* The edge crosses c0 at t_in and the flops sample at fs, so the thermometer must hold
* (t_fs - t_in)/step ones (cycles 2, 3) or zeros (cycle 4), in stage order from q0.
* The samples are read while fs is low, because q must hold through the precharge.
.meas tran t_fs2 when v(fs)='vdd/2' rise=2
.meas tran t_in2 when v(xdut.c0)='vdd/2' rise=2
.meas tran ones2 find par('(v(q0)>vdd/2)+(v(q1)>vdd/2)+(v(q2)>vdd/2)+(v(q3)>vdd/2)+(v(q4)>vdd/2)+(v(q5)>vdd/2)+(v(q6)>vdd/2)+(v(q7)>vdd/2)+(v(q8)>vdd/2)+(v(q9)>vdd/2)+(v(q10)>vdd/2)+(v(q11)>vdd/2)+(v(q12)>vdd/2)+(v(q13)>vdd/2)+(v(q14)>vdd/2)+(v(q15)>vdd/2)+(v(q16)>vdd/2)+(v(q17)>vdd/2)+(v(q18)>vdd/2)+(v(q19)>vdd/2)+(v(q20)>vdd/2)+(v(q21)>vdd/2)+(v(q22)>vdd/2)+(v(q23)>vdd/2)+(v(q24)>vdd/2)+(v(q25)>vdd/2)+(v(q26)>vdd/2)+(v(q27)>vdd/2)+(v(q28)>vdd/2)+(v(q29)>vdd/2)+(v(q30)>vdd/2)+(v(q31)>vdd/2)+(v(q32)>vdd/2)+(v(q33)>vdd/2)+(v(q34)>vdd/2)+(v(q35)>vdd/2)+(v(q36)>vdd/2)+(v(q37)>vdd/2)+(v(q38)>vdd/2)+(v(q39)>vdd/2)+(v(q40)>vdd/2)+(v(q41)>vdd/2)+(v(q42)>vdd/2)+(v(q43)>vdd/2)+(v(q44)>vdd/2)+(v(q45)>vdd/2)+(v(q46)>vdd/2)+(v(q47)>vdd/2)') at=40n
.meas tran wsum2 find par('1*(v(q1)>vdd/2)+2*(v(q2)>vdd/2)+3*(v(q3)>vdd/2)+4*(v(q4)>vdd/2)+5*(v(q5)>vdd/2)+6*(v(q6)>vdd/2)+7*(v(q7)>vdd/2)+8*(v(q8)>vdd/2)+9*(v(q9)>vdd/2)+10*(v(q10)>vdd/2)+11*(v(q11)>vdd/2)+12*(v(q12)>vdd/2)+13*(v(q13)>vdd/2)+14*(v(q14)>vdd/2)+15*(v(q15)>vdd/2)+16*(v(q16)>vdd/2)+17*(v(q17)>vdd/2)+18*(v(q18)>vdd/2)+19*(v(q19)>vdd/2)+20*(v(q20)>vdd/2)+21*(v(q21)>vdd/2)+22*(v(q22)>vdd/2)+23*(v(q23)>vdd/2)+24*(v(q24)>vdd/2)+25*(v(q25)>vdd/2)+26*(v(q26)>vdd/2)+27*(v(q27)>vdd/2)+28*(v(q28)>vdd/2)+29*(v(q29)>vdd/2)+30*(v(q30)>vdd/2)+31*(v(q31)>vdd/2)+32*(v(q32)>vdd/2)+33*(v(q33)>vdd/2)+34*(v(q34)>vdd/2)+35*(v(q35)>vdd/2)+36*(v(q36)>vdd/2)+37*(v(q37)>vdd/2)+38*(v(q38)>vdd/2)+39*(v(q39)>vdd/2)+40*(v(q40)>vdd/2)+41*(v(q41)>vdd/2)+42*(v(q42)>vdd/2)+43*(v(q43)>vdd/2)+44*(v(q44)>vdd/2)+45*(v(q45)>vdd/2)+46*(v(q46)>vdd/2)+47*(v(q47)>vdd/2)') at=40n
.meas tran ka2_error param='ones2-(t_fs2-t_in2)*1e12/step_ps'
.meas tran ka2_order param='wsum2-ones2*(ones2-1)/2'
.meas tran t_fs3 when v(fs)='vdd/2' rise=3
.meas tran t_in3 when v(xdut.c0)='vdd/2' rise=3
.meas tran ones3 find par('(v(q0)>vdd/2)+(v(q1)>vdd/2)+(v(q2)>vdd/2)+(v(q3)>vdd/2)+(v(q4)>vdd/2)+(v(q5)>vdd/2)+(v(q6)>vdd/2)+(v(q7)>vdd/2)+(v(q8)>vdd/2)+(v(q9)>vdd/2)+(v(q10)>vdd/2)+(v(q11)>vdd/2)+(v(q12)>vdd/2)+(v(q13)>vdd/2)+(v(q14)>vdd/2)+(v(q15)>vdd/2)+(v(q16)>vdd/2)+(v(q17)>vdd/2)+(v(q18)>vdd/2)+(v(q19)>vdd/2)+(v(q20)>vdd/2)+(v(q21)>vdd/2)+(v(q22)>vdd/2)+(v(q23)>vdd/2)+(v(q24)>vdd/2)+(v(q25)>vdd/2)+(v(q26)>vdd/2)+(v(q27)>vdd/2)+(v(q28)>vdd/2)+(v(q29)>vdd/2)+(v(q30)>vdd/2)+(v(q31)>vdd/2)+(v(q32)>vdd/2)+(v(q33)>vdd/2)+(v(q34)>vdd/2)+(v(q35)>vdd/2)+(v(q36)>vdd/2)+(v(q37)>vdd/2)+(v(q38)>vdd/2)+(v(q39)>vdd/2)+(v(q40)>vdd/2)+(v(q41)>vdd/2)+(v(q42)>vdd/2)+(v(q43)>vdd/2)+(v(q44)>vdd/2)+(v(q45)>vdd/2)+(v(q46)>vdd/2)+(v(q47)>vdd/2)') at=60n
.meas tran wsum3 find par('1*(v(q1)>vdd/2)+2*(v(q2)>vdd/2)+3*(v(q3)>vdd/2)+4*(v(q4)>vdd/2)+5*(v(q5)>vdd/2)+6*(v(q6)>vdd/2)+7*(v(q7)>vdd/2)+8*(v(q8)>vdd/2)+9*(v(q9)>vdd/2)+10*(v(q10)>vdd/2)+11*(v(q11)>vdd/2)+12*(v(q12)>vdd/2)+13*(v(q13)>vdd/2)+14*(v(q14)>vdd/2)+15*(v(q15)>vdd/2)+16*(v(q16)>vdd/2)+17*(v(q17)>vdd/2)+18*(v(q18)>vdd/2)+19*(v(q19)>vdd/2)+20*(v(q20)>vdd/2)+21*(v(q21)>vdd/2)+22*(v(q22)>vdd/2)+23*(v(q23)>vdd/2)+24*(v(q24)>vdd/2)+25*(v(q25)>vdd/2)+26*(v(q26)>vdd/2)+27*(v(q27)>vdd/2)+28*(v(q28)>vdd/2)+29*(v(q29)>vdd/2)+30*(v(q30)>vdd/2)+31*(v(q31)>vdd/2)+32*(v(q32)>vdd/2)+33*(v(q33)>vdd/2)+34*(v(q34)>vdd/2)+35*(v(q35)>vdd/2)+36*(v(q36)>vdd/2)+37*(v(q37)>vdd/2)+38*(v(q38)>vdd/2)+39*(v(q39)>vdd/2)+40*(v(q40)>vdd/2)+41*(v(q41)>vdd/2)+42*(v(q42)>vdd/2)+43*(v(q43)>vdd/2)+44*(v(q44)>vdd/2)+45*(v(q45)>vdd/2)+46*(v(q46)>vdd/2)+47*(v(q47)>vdd/2)') at=60n
.meas tran ka3_error param='ones3-(t_fs3-t_in3)*1e12/step_ps'
.meas tran ka3_order param='wsum3-ones3*(ones3-1)/2'
.meas tran t_fs4 when v(fs)='vdd/2' rise=4
.meas tran t_in4 when v(xdut.c0)='vdd/2' fall=4
.meas tran ones4 find par('(v(q0)>vdd/2)+(v(q1)>vdd/2)+(v(q2)>vdd/2)+(v(q3)>vdd/2)+(v(q4)>vdd/2)+(v(q5)>vdd/2)+(v(q6)>vdd/2)+(v(q7)>vdd/2)+(v(q8)>vdd/2)+(v(q9)>vdd/2)+(v(q10)>vdd/2)+(v(q11)>vdd/2)+(v(q12)>vdd/2)+(v(q13)>vdd/2)+(v(q14)>vdd/2)+(v(q15)>vdd/2)+(v(q16)>vdd/2)+(v(q17)>vdd/2)+(v(q18)>vdd/2)+(v(q19)>vdd/2)+(v(q20)>vdd/2)+(v(q21)>vdd/2)+(v(q22)>vdd/2)+(v(q23)>vdd/2)+(v(q24)>vdd/2)+(v(q25)>vdd/2)+(v(q26)>vdd/2)+(v(q27)>vdd/2)+(v(q28)>vdd/2)+(v(q29)>vdd/2)+(v(q30)>vdd/2)+(v(q31)>vdd/2)+(v(q32)>vdd/2)+(v(q33)>vdd/2)+(v(q34)>vdd/2)+(v(q35)>vdd/2)+(v(q36)>vdd/2)+(v(q37)>vdd/2)+(v(q38)>vdd/2)+(v(q39)>vdd/2)+(v(q40)>vdd/2)+(v(q41)>vdd/2)+(v(q42)>vdd/2)+(v(q43)>vdd/2)+(v(q44)>vdd/2)+(v(q45)>vdd/2)+(v(q46)>vdd/2)+(v(q47)>vdd/2)') at=80n
.meas tran wsum4 find par('1*(v(q1)>vdd/2)+2*(v(q2)>vdd/2)+3*(v(q3)>vdd/2)+4*(v(q4)>vdd/2)+5*(v(q5)>vdd/2)+6*(v(q6)>vdd/2)+7*(v(q7)>vdd/2)+8*(v(q8)>vdd/2)+9*(v(q9)>vdd/2)+10*(v(q10)>vdd/2)+11*(v(q11)>vdd/2)+12*(v(q12)>vdd/2)+13*(v(q13)>vdd/2)+14*(v(q14)>vdd/2)+15*(v(q15)>vdd/2)+16*(v(q16)>vdd/2)+17*(v(q17)>vdd/2)+18*(v(q18)>vdd/2)+19*(v(q19)>vdd/2)+20*(v(q20)>vdd/2)+21*(v(q21)>vdd/2)+22*(v(q22)>vdd/2)+23*(v(q23)>vdd/2)+24*(v(q24)>vdd/2)+25*(v(q25)>vdd/2)+26*(v(q26)>vdd/2)+27*(v(q27)>vdd/2)+28*(v(q28)>vdd/2)+29*(v(q29)>vdd/2)+30*(v(q30)>vdd/2)+31*(v(q31)>vdd/2)+32*(v(q32)>vdd/2)+33*(v(q33)>vdd/2)+34*(v(q34)>vdd/2)+35*(v(q35)>vdd/2)+36*(v(q36)>vdd/2)+37*(v(q37)>vdd/2)+38*(v(q38)>vdd/2)+39*(v(q39)>vdd/2)+40*(v(q40)>vdd/2)+41*(v(q41)>vdd/2)+42*(v(q42)>vdd/2)+43*(v(q43)>vdd/2)+44*(v(q44)>vdd/2)+45*(v(q45)>vdd/2)+46*(v(q46)>vdd/2)+47*(v(q47)>vdd/2)') at=80n
.meas tran ka4_error param='48-ones4-(t_fs4-t_in4)*1e12/step_ps'
.meas tran ka4_order param='wsum4-(1128-(47-ones4)*(48-ones4)/2)'

* GATE RELEASE, cycle 2 closes on a high ckv
.meas tran t_close when v(xdut.c1)='vdd/2' fall=2
.meas tran close_after_fs_ps param='(t_close-t_fs2)*1e12'

* DITHER AT CODE 15, cycles 3 and 4
* Cycle 4 opens the gate on a high ckv as cycle 1 does, and cycle 3 closes it on a high ckv.
* The mean step comes from cycles 2 and 3. Each code's own step is measured on the dither stage
* alone, in the model bench's fit, where a train of one pulse a code costs seconds, not minutes.
.meas tran t_out_rise4 when v(xdut.c48)='vdd/2' rise=1 td=62n
.meas tran dither_window_margin_ps param='(t_fs4-t_out_rise4)*1e12'
.meas tran t_close3 when v(xdut.c1)='vdd/2' fall=1 td=45n
.meas tran dither_close_after_fs_ps param='(t_close3-t_fs3)*1e12'
.meas tran dither_ref2 when v(fref)='vdd/2' rise=2
.meas tran dither_ref3 when v(fref)='vdd/2' rise=3
.meas tran dither_step_stages param='((t_fs3-dither_ref3)-(t_fs2-dither_ref2))*1e12/step_ps/15'

* SPAN
* The span is reported as zero when a known answer is missed or the window is too short,
* so that a broken sampler or window fails the span row and not only these printouts.
.meas tran samples_ok param='(abs(ka2_error)<2.5)*(abs(ka2_order)<0.5)*(abs(ka3_error)<2.5)*(abs(ka3_order)<0.5)*(abs(ka4_error)<2.5)*(abs(ka4_order)<0.5)*(window_margin_ps>0)*(dither_window_margin_ps>0)'
.meas tran span_ps param='chain_ps*samples_ok'
.meas tran edges_1ghz param='span_ps/500'

* POWER, 1 GHz ckv over one reference period
.meas tran i_avg avg i(vdd) from=81n to=101n
.meas tran power_mw param='-i_avg*vdd*1e3'

.control
set num_threads=1
run

* EARLIEST SAMPLE CHANGE AFTER FS, cycles 2 to 4
* The ones among the samples are counted at every point. The first time after an fs edge that the count
* moves by one is the earliest change of any sample, which the logic's hold check takes as the samples'
* least arrival after fs.
let half = v(vdd)[0]/2
let ones = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half) + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half) + (v(q8) gt half) + (v(q9) gt half) + (v(q10) gt half) + (v(q11) gt half) + (v(q12) gt half) + (v(q13) gt half) + (v(q14) gt half) + (v(q15) gt half) + (v(q16) gt half) + (v(q17) gt half) + (v(q18) gt half) + (v(q19) gt half) + (v(q20) gt half) + (v(q21) gt half) + (v(q22) gt half) + (v(q23) gt half) + (v(q24) gt half) + (v(q25) gt half) + (v(q26) gt half) + (v(q27) gt half) + (v(q28) gt half) + (v(q29) gt half) + (v(q30) gt half) + (v(q31) gt half) + (v(q32) gt half) + (v(q33) gt half) + (v(q34) gt half) + (v(q35) gt half) + (v(q36) gt half) + (v(q37) gt half) + (v(q38) gt half) + (v(q39) gt half) + (v(q40) gt half) + (v(q41) gt half) + (v(q42) gt half) + (v(q43) gt half) + (v(q44) gt half) + (v(q45) gt half) + (v(q46) gt half) + (v(q47) gt half)
let q_earliest_ps = 1e6
* A failed measure keeps its last value, so each is cleared first, and an edge without a change reads
* as zero, which fails the row.
foreach edge 2 3 4
  let fs_at = 0
  let q_at = 0
  meas tran fs_at when v(fs)=$&half rise=$edge
  let after = fs_at + 2n
  meas tran ones_at find ones at=$&fs_at
  let moved = abs(ones - ones_at)
  meas tran q_at when moved=0.5 rise=1 from=$&fs_at to=$&after
  let q_after_ps = (q_at - fs_at)*1e12
  if fs_at <= 0 or q_at <= fs_at
    let q_after_ps = 0
  end
  echo "q_after_ps_fs$edge = $&q_after_ps"
  if q_after_ps < q_earliest_ps
    let q_earliest_ps = q_after_ps
  end
end
echo "q_earliest_ps = $&q_earliest_ps"
quit
.endc
.end
