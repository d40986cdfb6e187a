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
+ fine5 fine6 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3
+ trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3
+ trim3_4 trim3_5 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3
+ trim5_4 trim5_5 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3
+ trim7_4 trim7_5 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3
+ trim9_4 trim9_5 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2
+ trim11_3 trim11_4 trim11_5 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0 trim13_1
+ trim13_2 trim13_3 trim13_4 trim13_5 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim15_0
+ trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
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
.options klu method=gear maxord=2 minbreak=1f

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
