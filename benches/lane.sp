rimless-cdr-rx lane, prbs7 from the far end through every transistor block to sample words
* scripts/rxbench.py writes the included files into the run folder beside a copy of this deck
.include header.spice
.include cells.spice
.include levels.spice
.include stimulus.spice
.include codes.spice
.include mismatch.spice
.include initial.spice

* supplies
vdda vdd_a 0 {vdd}
vddd vdd_d 0 {vdd}

* enables
vctle ctle_source 0 {vdd}
rctle ctle_source ctle_en 1k
vsamp samp_source 0 {vdd}
rsamp samp_source samp_en 1k
vcal cal_source 0 0
rcal cal_source cal_short 1k

* ring start, released with reset
vstart start_source 0 pwl(0 {vdd} 200p {vdd} 220p 0)
rstart start_source ring_start 1k

* lane
xlane rxp rxn ctle_en samp_en cal_short ring_start band0 band1 band2 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 select0_setb0 select0_setb1 select0_setb2 select0_setb3 select0_setb4
+ select0_resetb0 select0_resetb1 select0_resetb2 select0_resetb3 select0_resetb4 select1_setb0
+ select1_setb1 select1_setb2 select1_setb3 select1_setb4 select1_resetb0 select1_resetb1
+ select1_resetb2 select1_resetb3 select1_resetb4 select2_setb0 select2_setb1 select2_setb2
+ select2_setb3 select2_setb4 select2_resetb0 select2_resetb1 select2_resetb2 select2_resetb3
+ select2_resetb4 select3_setb0 select3_setb1 select3_setb2 select3_setb3 select3_setb4
+ select3_resetb0 select3_resetb1 select3_resetb2 select3_resetb3 select3_resetb4 select4_setb0
+ select4_setb1 select4_setb2 select4_setb3 select4_setb4 select4_resetb0 select4_resetb1
+ select4_resetb2 select4_resetb3 select4_resetb4 select5_setb0 select5_setb1 select5_setb2
+ select5_setb3 select5_setb4 select5_resetb0 select5_resetb1 select5_resetb2 select5_resetb3
+ select5_resetb4 select6_setb0 select6_setb1 select6_setb2 select6_setb3 select6_setb4
+ select6_resetb0 select6_resetb1 select6_resetb2 select6_resetb3 select6_resetb4 select7_setb0
+ select7_setb1 select7_setb2 select7_setb3 select7_setb4 select7_resetb0 select7_resetb1
+ select7_resetb2 select7_resetb3 select7_resetb4 select8_setb0 select8_setb1 select8_setb2
+ select8_setb3 select8_setb4 select8_resetb0 select8_resetb1 select8_resetb2 select8_resetb3
+ select8_resetb4 select9_setb0 select9_setb1 select9_setb2 select9_setb3 select9_setb4
+ select9_resetb0 select9_resetb1 select9_resetb2 select9_resetb3 select9_resetb4 select10_setb0
+ select10_setb1 select10_setb2 select10_setb3 select10_setb4 select10_resetb0 select10_resetb1
+ select10_resetb2 select10_resetb3 select10_resetb4 select11_setb0 select11_setb1 select11_setb2
+ select11_setb3 select11_setb4 select11_resetb0 select11_resetb1 select11_resetb2 select11_resetb3
+ select11_resetb4 select12_setb0 select12_setb1 select12_setb2 select12_setb3 select12_setb4
+ select12_resetb0 select12_resetb1 select12_resetb2 select12_resetb3 select12_resetb4
+ select13_setb0 select13_setb1 select13_setb2 select13_setb3 select13_setb4 select13_resetb0
+ select13_resetb1 select13_resetb2 select13_resetb3 select13_resetb4 select14_setb0 select14_setb1
+ select14_setb2 select14_setb3 select14_setb4 select14_resetb0 select14_resetb1 select14_resetb2
+ select14_resetb3 select14_resetb4 select15_setb0 select15_setb1 select15_setb2 select15_setb3
+ select15_setb4 select15_resetb0 select15_resetb1 select15_resetb2 select15_resetb3
+ select15_resetb4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ wclk vdd_a vdd_d 0 rx_lane
+ dvtp0={mismatch_p0} dvtn0={mismatch_n0} dvtp1={mismatch_p1} dvtn1={mismatch_n1}
+ dvtp2={mismatch_p2} dvtn2={mismatch_n2} dvtp3={mismatch_p3} dvtn3={mismatch_n3}
+ dvtp4={mismatch_p4} dvtn4={mismatch_n4} dvtp5={mismatch_p5} dvtn5={mismatch_n5}
+ dvtp6={mismatch_p6} dvtn6={mismatch_n6} dvtp7={mismatch_p7} dvtn7={mismatch_n7}
+ dvtp8={mismatch_p8} dvtn8={mismatch_n8} dvtp9={mismatch_p9} dvtn9={mismatch_n9}
+ dvtp10={mismatch_p10} dvtn10={mismatch_n10} dvtp11={mismatch_p11} dvtn11={mismatch_n11}
+ dvtp12={mismatch_p12} dvtn12={mismatch_n12} dvtp13={mismatch_p13} dvtn13={mismatch_n13}
+ dvtp14={mismatch_p14} dvtn14={mismatch_n14} dvtp15={mismatch_p15} dvtn15={mismatch_n15}

.save v(wclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26)
+ v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39) v(d40)
+ v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47) v(d48) v(d49) v(d50) v(d51) v(d52) v(d53) v(d54)
+ v(d55) v(d56) v(d57) v(d58) v(d59) v(d60) v(d61) v(d62) v(d63) v(xlane.outp) v(xlane.outn) i(vdda) i(vddd)
+ v(xlane.clk0) v(xlane.clk1) v(xlane.clk2) v(xlane.clk3) v(xlane.clk4) v(xlane.clk5) v(xlane.clk6)
+ v(xlane.clk7) v(xlane.clk8) v(xlane.clk9) v(xlane.clk10) v(xlane.clk11) v(xlane.clk12)
+ v(xlane.clk13) v(xlane.clk14) v(xlane.clk15)
* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
* loose newton tolerances, because the step limit and not convergence sets the accuracy here.
* They save 11 to 15% of the iterations, and no ring period moved by 0.002% or lane margin
* by 0.03 mV (lane at tt and ff -40 C, ring bench at ss -40 C)
.options klu method=gear maxord=2 minbreak=1f reltol=1e-2 vntol=1e-4 abstol=1e-9

* the lane starts from rest with ring_start high, because its operating point does not
* converge. The maximum step is the ring table's (scripts/char_ring.py), so that the
* trained code runs the ring at the frequency the model was trained on.
.tran 5p 26900p 0 4p uic

.control
run
rusage all

* energy over the compared prbs7 bits, vdd_a and vdd_d
meas tran charge_a integ i(vdda) from=7400p to=23275p
meas tran charge_d integ i(vddd) from=7400p to=23275p

wrdata eye.txt v(xlane.outp) v(xlane.outn)

* sampler clocks, for the instants of the picked samples
wrdata clocks.txt v(xlane.clk0) v(xlane.clk1) v(xlane.clk2) v(xlane.clk3) v(xlane.clk4) v(xlane.clk5)
+ v(xlane.clk6) v(xlane.clk7) v(xlane.clk8) v(xlane.clk9) v(xlane.clk10) v(xlane.clk11) v(xlane.clk12)
+ v(xlane.clk13) v(xlane.clk14) v(xlane.clk15)
linearize v(wclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26)
+ v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39) v(d40)
+ v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47) v(d48) v(d49) v(d50) v(d51) v(d52) v(d53) v(d54)
+ v(d55) v(d56) v(d57) v(d58) v(d59) v(d60) v(d61) v(d62) v(d63)
wrdata words.txt v(wclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
+ v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25)
+ v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39)
+ v(d40) v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47) v(d48) v(d49) v(d50) v(d51) v(d52) v(d53)
+ v(d54) v(d55) v(d56) v(d57) v(d58) v(d59) v(d60) v(d61) v(d62) v(d63)
.endc
.end
