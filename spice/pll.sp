.subckt pll vdd vss ref_in en fast clk_en
+ band4 band3 band2 band1 band0
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0
+ sub3 sub2 sub1 sub0
+ dither3 dither2 dither1 dither0
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25
+ q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ count4 count3 count2 count1 count0
+ fref fs ckr ckv clk_out nbias pbias

* ANALOG BLOCKS
xbias vdd vss en fast nbias pbias bias
xdco vdd vss en nbias
+ band4 band3 band2 band1 band0
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4
+ therm3 therm2 therm1 therm0
+ sub3 sub2 sub1 sub0
+ ckv dco
xrefbuf vdd vss ref_in fref refbuf
xtdc vdd vss ckv fref dither3 dither2 dither1 dither0 fs
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25
+ q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ tdc
xcounter vdd vss ckv fs count4 count3 count2 count1 count0 ckr counter
xoutbuf vdd vss ckv clk_en clk_out outbuf
.ends pll
