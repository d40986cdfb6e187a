* rimless-cdr-rx receive lane, pads to samples
.subckt rx_lane rxp rxn ctle_en samp_en cal_short ring_start band0 band1 band2 fine0 fine1 fine2 fine3 fine4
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
+ wclk vdd_a vdd_d vss params: dvtp0=0 dvtn0=0 dvtp1=0 dvtn1=0 dvtp2=0 dvtn2=0 dvtp3=0 dvtn3=0
+ dvtp4=0 dvtn4=0 dvtp5=0 dvtn5=0 dvtp6=0 dvtn6=0 dvtp7=0 dvtn7=0 dvtp8=0 dvtn8=0 dvtp9=0 dvtn9=0
+ dvtp10=0 dvtn10=0 dvtp11=0 dvtn11=0 dvtp12=0 dvtn12=0 dvtp13=0 dvtn13=0 dvtp14=0 dvtn14=0 dvtp15=0
+ dvtn15=0

* front end
xterm rxp rxn term_tap vdd_a vss rx_term
xctle rxp rxn term_tap outp outn ctle_en cal_short vdd_a vss rx_ctle
cwoutp outp vss {2f*wire_scale} ; line past all 16 samplers
cwoutn outn vss {2f*wire_scale}

* ring and phase buffers
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 band0 band1 band2 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 ring_start vdd_a vss rx_ring
xbuf0 ph0 clk0 tap0 samp_en vdd_a vss phase_buffer
xbuf1 ph1 clk1 tap1 samp_en vdd_a vss phase_buffer
xbuf2 ph2 clk2 tap2 samp_en vdd_a vss phase_buffer
xbuf3 ph3 clk3 tap3 samp_en vdd_a vss phase_buffer
xbuf4 ph4 clk4 tap4 samp_en vdd_a vss phase_buffer
xbuf5 ph5 clk5 tap5 samp_en vdd_a vss phase_buffer
xbuf6 ph6 clk6 tap6 samp_en vdd_a vss phase_buffer
xbuf7 ph7 clk7 tap7 samp_en vdd_a vss phase_buffer
xbuf8 ph8 clk8 tap8 samp_en vdd_a vss phase_buffer
xbuf9 ph9 clk9 tap9 samp_en vdd_a vss phase_buffer
xbuf10 ph10 clk10 tap10 samp_en vdd_a vss phase_buffer
xbuf11 ph11 clk11 tap11 samp_en vdd_a vss phase_buffer
xbuf12 ph12 clk12 tap12 samp_en vdd_a vss phase_buffer
xbuf13 ph13 clk13 tap13 samp_en vdd_a vss phase_buffer
xbuf14 ph14 clk14 tap14 samp_en vdd_a vss phase_buffer
xbuf15 ph15 clk15 tap15 samp_en vdd_a vss phase_buffer
cwclk0 clk0 vss {2f*wire_scale}
cwclk1 clk1 vss {2f*wire_scale}
cwclk2 clk2 vss {2f*wire_scale}
cwclk3 clk3 vss {2f*wire_scale}
cwclk4 clk4 vss {2f*wire_scale}
cwclk5 clk5 vss {2f*wire_scale}
cwclk6 clk6 vss {2f*wire_scale}
cwclk7 clk7 vss {2f*wire_scale}
cwclk8 clk8 vss {2f*wire_scale}
cwclk9 clk9 vss {2f*wire_scale}
cwclk10 clk10 vss {2f*wire_scale}
cwclk11 clk11 vss {2f*wire_scale}
cwclk12 clk12 vss {2f*wire_scale}
cwclk13 clk13 vss {2f*wire_scale}
cwclk14 clk14 vss {2f*wire_scale}
cwclk15 clk15 vss {2f*wire_scale}

* samplers
xs0 outp outn clk0 q0 qb0 select0_setb0 select0_setb1 select0_setb2 select0_setb3 select0_setb4
+ select0_resetb0 select0_resetb1 select0_resetb2 select0_resetb3 select0_resetb4 vdd_a vss sampler
+ dvtp={dvtp0} dvtn={dvtn0}
xs1 outp outn clk1 q1 qb1 select1_setb0 select1_setb1 select1_setb2 select1_setb3 select1_setb4
+ select1_resetb0 select1_resetb1 select1_resetb2 select1_resetb3 select1_resetb4 vdd_a vss sampler
+ dvtp={dvtp1} dvtn={dvtn1}
xs2 outp outn clk2 q2 qb2 select2_setb0 select2_setb1 select2_setb2 select2_setb3 select2_setb4
+ select2_resetb0 select2_resetb1 select2_resetb2 select2_resetb3 select2_resetb4 vdd_a vss sampler
+ dvtp={dvtp2} dvtn={dvtn2}
xs3 outp outn clk3 q3 qb3 select3_setb0 select3_setb1 select3_setb2 select3_setb3 select3_setb4
+ select3_resetb0 select3_resetb1 select3_resetb2 select3_resetb3 select3_resetb4 vdd_a vss sampler
+ dvtp={dvtp3} dvtn={dvtn3}
xs4 outp outn clk4 q4 qb4 select4_setb0 select4_setb1 select4_setb2 select4_setb3 select4_setb4
+ select4_resetb0 select4_resetb1 select4_resetb2 select4_resetb3 select4_resetb4 vdd_a vss sampler
+ dvtp={dvtp4} dvtn={dvtn4}
xs5 outp outn clk5 q5 qb5 select5_setb0 select5_setb1 select5_setb2 select5_setb3 select5_setb4
+ select5_resetb0 select5_resetb1 select5_resetb2 select5_resetb3 select5_resetb4 vdd_a vss sampler
+ dvtp={dvtp5} dvtn={dvtn5}
xs6 outp outn clk6 q6 qb6 select6_setb0 select6_setb1 select6_setb2 select6_setb3 select6_setb4
+ select6_resetb0 select6_resetb1 select6_resetb2 select6_resetb3 select6_resetb4 vdd_a vss sampler
+ dvtp={dvtp6} dvtn={dvtn6}
xs7 outp outn clk7 q7 qb7 select7_setb0 select7_setb1 select7_setb2 select7_setb3 select7_setb4
+ select7_resetb0 select7_resetb1 select7_resetb2 select7_resetb3 select7_resetb4 vdd_a vss sampler
+ dvtp={dvtp7} dvtn={dvtn7}
xs8 outp outn clk8 q8 qb8 select8_setb0 select8_setb1 select8_setb2 select8_setb3 select8_setb4
+ select8_resetb0 select8_resetb1 select8_resetb2 select8_resetb3 select8_resetb4 vdd_a vss sampler
+ dvtp={dvtp8} dvtn={dvtn8}
xs9 outp outn clk9 q9 qb9 select9_setb0 select9_setb1 select9_setb2 select9_setb3 select9_setb4
+ select9_resetb0 select9_resetb1 select9_resetb2 select9_resetb3 select9_resetb4 vdd_a vss sampler
+ dvtp={dvtp9} dvtn={dvtn9}
xs10 outp outn clk10 q10 qb10 select10_setb0 select10_setb1 select10_setb2 select10_setb3
+ select10_setb4 select10_resetb0 select10_resetb1 select10_resetb2 select10_resetb3
+ select10_resetb4 vdd_a vss sampler dvtp={dvtp10} dvtn={dvtn10}
xs11 outp outn clk11 q11 qb11 select11_setb0 select11_setb1 select11_setb2 select11_setb3
+ select11_setb4 select11_resetb0 select11_resetb1 select11_resetb2 select11_resetb3
+ select11_resetb4 vdd_a vss sampler dvtp={dvtp11} dvtn={dvtn11}
xs12 outp outn clk12 q12 qb12 select12_setb0 select12_setb1 select12_setb2 select12_setb3
+ select12_setb4 select12_resetb0 select12_resetb1 select12_resetb2 select12_resetb3
+ select12_resetb4 vdd_a vss sampler dvtp={dvtp12} dvtn={dvtn12}
xs13 outp outn clk13 q13 qb13 select13_setb0 select13_setb1 select13_setb2 select13_setb3
+ select13_setb4 select13_resetb0 select13_resetb1 select13_resetb2 select13_resetb3
+ select13_resetb4 vdd_a vss sampler dvtp={dvtp13} dvtn={dvtn13}
xs14 outp outn clk14 q14 qb14 select14_setb0 select14_setb1 select14_setb2 select14_setb3
+ select14_setb4 select14_resetb0 select14_resetb1 select14_resetb2 select14_resetb3
+ select14_resetb4 vdd_a vss sampler dvtp={dvtp14} dvtn={dvtn14}
xs15 outp outn clk15 q15 qb15 select15_setb0 select15_setb1 select15_setb2 select15_setb3
+ select15_setb4 select15_resetb0 select15_resetb1 select15_resetb2 select15_resetb3
+ select15_resetb4 vdd_a vss sampler dvtp={dvtp15} dvtn={dvtn15}

* qb loads
* each qb carries a copy of its retime flop's pass gate, held closed as the flop's is at most
* samplers' decisions, so both latch outputs see the same load. The far side sits on the gate's
* rail, as in the sampler benches, whose operating point failed at ss -40 C with it floating.
Nqbpassn0 qb0 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp0 qb0 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn1 qb1 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp1 qb1 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn2 qb2 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp2 qb2 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn3 qb3 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp3 qb3 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn4 qb4 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp4 qb4 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn5 qb5 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp5 qb5 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn6 qb6 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp6 qb6 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn7 qb7 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp7 qb7 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn8 qb8 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp8 qb8 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn9 qb9 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp9 qb9 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn10 qb10 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp10 qb10 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn11 qb11 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp11 qb11 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn12 qb12 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp12 qb12 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn13 qb13 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp13 qb13 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn14 qb14 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp14 qb14 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nqbpassn15 qb15 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the flop's master pass gate
Nqbpassp15 qb15 vdd_d vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* deserialiser and word clock
xdeser q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tap6 tap14 tap12 sel0 sel1 sel2 sel3 d0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27
+ d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51
+ d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 vdd_d vss deser
xdiv tap12 tap4 wclk sel0 sel1 sel2 sel3 vdd_d vss word_divider

* local wire loads
cw_rxp rxp vss {0.15f*wire_scale}
cw_rxn rxn vss {0.15f*wire_scale}
cw_term_tap term_tap vss {0.15f*wire_scale}
cw_ph0 ph0 vss {0.15f*wire_scale}
cw_ph1 ph1 vss {0.15f*wire_scale}
cw_ph2 ph2 vss {0.15f*wire_scale}
cw_ph3 ph3 vss {0.15f*wire_scale}
cw_ph4 ph4 vss {0.15f*wire_scale}
cw_ph5 ph5 vss {0.15f*wire_scale}
cw_ph6 ph6 vss {0.15f*wire_scale}
cw_ph7 ph7 vss {0.15f*wire_scale}
cw_ph8 ph8 vss {0.15f*wire_scale}
cw_ph9 ph9 vss {0.15f*wire_scale}
cw_ph10 ph10 vss {0.15f*wire_scale}
cw_ph11 ph11 vss {0.15f*wire_scale}
cw_ph12 ph12 vss {0.15f*wire_scale}
cw_ph13 ph13 vss {0.15f*wire_scale}
cw_ph14 ph14 vss {0.15f*wire_scale}
cw_ph15 ph15 vss {0.15f*wire_scale}
cw_tap0 tap0 vss {0.15f*wire_scale}
cw_tap1 tap1 vss {0.15f*wire_scale}
cw_tap2 tap2 vss {0.15f*wire_scale}
cw_tap3 tap3 vss {0.15f*wire_scale}
cw_tap4 tap4 vss {0.15f*wire_scale}
cw_tap5 tap5 vss {0.15f*wire_scale}
cw_tap6 tap6 vss {0.15f*wire_scale}
cw_tap7 tap7 vss {0.15f*wire_scale}
cw_tap8 tap8 vss {0.15f*wire_scale}
cw_tap9 tap9 vss {0.15f*wire_scale}
cw_tap10 tap10 vss {0.15f*wire_scale}
cw_tap11 tap11 vss {0.15f*wire_scale}
cw_tap12 tap12 vss {0.15f*wire_scale}
cw_tap13 tap13 vss {0.15f*wire_scale}
cw_tap14 tap14 vss {0.15f*wire_scale}
cw_tap15 tap15 vss {0.15f*wire_scale}
cw_q0 q0 vss {0.15f*wire_scale}
cw_q1 q1 vss {0.15f*wire_scale}
cw_q2 q2 vss {0.15f*wire_scale}
cw_q3 q3 vss {0.15f*wire_scale}
cw_q4 q4 vss {0.15f*wire_scale}
cw_q5 q5 vss {0.15f*wire_scale}
cw_q6 q6 vss {0.15f*wire_scale}
cw_q7 q7 vss {0.15f*wire_scale}
cw_q8 q8 vss {0.15f*wire_scale}
cw_q9 q9 vss {0.15f*wire_scale}
cw_q10 q10 vss {0.15f*wire_scale}
cw_q11 q11 vss {0.15f*wire_scale}
cw_q12 q12 vss {0.15f*wire_scale}
cw_q13 q13 vss {0.15f*wire_scale}
cw_q14 q14 vss {0.15f*wire_scale}
cw_q15 q15 vss {0.15f*wire_scale}
cw_qb0 qb0 vss {0.15f*wire_scale}
cw_qb1 qb1 vss {0.15f*wire_scale}
cw_qb2 qb2 vss {0.15f*wire_scale}
cw_qb3 qb3 vss {0.15f*wire_scale}
cw_qb4 qb4 vss {0.15f*wire_scale}
cw_qb5 qb5 vss {0.15f*wire_scale}
cw_qb6 qb6 vss {0.15f*wire_scale}
cw_qb7 qb7 vss {0.15f*wire_scale}
cw_qb8 qb8 vss {0.15f*wire_scale}
cw_qb9 qb9 vss {0.15f*wire_scale}
cw_qb10 qb10 vss {0.15f*wire_scale}
cw_qb11 qb11 vss {0.15f*wire_scale}
cw_qb12 qb12 vss {0.15f*wire_scale}
cw_qb13 qb13 vss {0.15f*wire_scale}
cw_qb14 qb14 vss {0.15f*wire_scale}
cw_qb15 qb15 vss {0.15f*wire_scale}
cw_sel0 sel0 vss {0.15f*wire_scale}
cw_sel1 sel1 vss {0.15f*wire_scale}
cw_sel2 sel2 vss {0.15f*wire_scale}
cw_sel3 sel3 vss {0.15f*wire_scale}
cw_wclk wclk vss {0.15f*wire_scale}
cw_d0 d0 vss {0.15f*wire_scale}
cw_d1 d1 vss {0.15f*wire_scale}
cw_d2 d2 vss {0.15f*wire_scale}
cw_d3 d3 vss {0.15f*wire_scale}
cw_d4 d4 vss {0.15f*wire_scale}
cw_d5 d5 vss {0.15f*wire_scale}
cw_d6 d6 vss {0.15f*wire_scale}
cw_d7 d7 vss {0.15f*wire_scale}
cw_d8 d8 vss {0.15f*wire_scale}
cw_d9 d9 vss {0.15f*wire_scale}
cw_d10 d10 vss {0.15f*wire_scale}
cw_d11 d11 vss {0.15f*wire_scale}
cw_d12 d12 vss {0.15f*wire_scale}
cw_d13 d13 vss {0.15f*wire_scale}
cw_d14 d14 vss {0.15f*wire_scale}
cw_d15 d15 vss {0.15f*wire_scale}
cw_d16 d16 vss {0.15f*wire_scale}
cw_d17 d17 vss {0.15f*wire_scale}
cw_d18 d18 vss {0.15f*wire_scale}
cw_d19 d19 vss {0.15f*wire_scale}
cw_d20 d20 vss {0.15f*wire_scale}
cw_d21 d21 vss {0.15f*wire_scale}
cw_d22 d22 vss {0.15f*wire_scale}
cw_d23 d23 vss {0.15f*wire_scale}
cw_d24 d24 vss {0.15f*wire_scale}
cw_d25 d25 vss {0.15f*wire_scale}
cw_d26 d26 vss {0.15f*wire_scale}
cw_d27 d27 vss {0.15f*wire_scale}
cw_d28 d28 vss {0.15f*wire_scale}
cw_d29 d29 vss {0.15f*wire_scale}
cw_d30 d30 vss {0.15f*wire_scale}
cw_d31 d31 vss {0.15f*wire_scale}
cw_d32 d32 vss {0.15f*wire_scale}
cw_d33 d33 vss {0.15f*wire_scale}
cw_d34 d34 vss {0.15f*wire_scale}
cw_d35 d35 vss {0.15f*wire_scale}
cw_d36 d36 vss {0.15f*wire_scale}
cw_d37 d37 vss {0.15f*wire_scale}
cw_d38 d38 vss {0.15f*wire_scale}
cw_d39 d39 vss {0.15f*wire_scale}
cw_d40 d40 vss {0.15f*wire_scale}
cw_d41 d41 vss {0.15f*wire_scale}
cw_d42 d42 vss {0.15f*wire_scale}
cw_d43 d43 vss {0.15f*wire_scale}
cw_d44 d44 vss {0.15f*wire_scale}
cw_d45 d45 vss {0.15f*wire_scale}
cw_d46 d46 vss {0.15f*wire_scale}
cw_d47 d47 vss {0.15f*wire_scale}
cw_d48 d48 vss {0.15f*wire_scale}
cw_d49 d49 vss {0.15f*wire_scale}
cw_d50 d50 vss {0.15f*wire_scale}
cw_d51 d51 vss {0.15f*wire_scale}
cw_d52 d52 vss {0.15f*wire_scale}
cw_d53 d53 vss {0.15f*wire_scale}
cw_d54 d54 vss {0.15f*wire_scale}
cw_d55 d55 vss {0.15f*wire_scale}
cw_d56 d56 vss {0.15f*wire_scale}
cw_d57 d57 vss {0.15f*wire_scale}
cw_d58 d58 vss {0.15f*wire_scale}
cw_d59 d59 vss {0.15f*wire_scale}
cw_d60 d60 vss {0.15f*wire_scale}
cw_d61 d61 vss {0.15f*wire_scale}
cw_d62 d62 vss {0.15f*wire_scale}
cw_d63 d63 vss {0.15f*wire_scale}
* code and enable lines
* the band and fine lines run past all eight ring stages and samp_en past all 16
* buffers, so each gets the estimate of a phase line; it also keeps the code nodes
* from being stiffer than the simulator's step
cw_band0 band0 vss {2f*wire_scale}
cw_band1 band1 vss {2f*wire_scale}
cw_band2 band2 vss {2f*wire_scale}
cw_fine0 fine0 vss {2f*wire_scale}
cw_fine1 fine1 vss {2f*wire_scale}
cw_fine2 fine2 vss {2f*wire_scale}
cw_fine3 fine3 vss {2f*wire_scale}
cw_fine4 fine4 vss {2f*wire_scale}
cw_fine5 fine5 vss {2f*wire_scale}
cw_fine6 fine6 vss {2f*wire_scale}
cw_samp_en samp_en vss {2f*wire_scale}
cw_ctle_en ctle_en vss {0.15f*wire_scale}
cw_cal_short cal_short vss {0.15f*wire_scale}
cw_ring_start ring_start vss {0.15f*wire_scale}
cw_select0_setb0 select0_setb0 vss {0.15f*wire_scale}
cw_select0_setb1 select0_setb1 vss {0.15f*wire_scale}
cw_select0_setb2 select0_setb2 vss {0.15f*wire_scale}
cw_select0_setb3 select0_setb3 vss {0.15f*wire_scale}
cw_select0_setb4 select0_setb4 vss {0.15f*wire_scale}
cw_select0_resetb0 select0_resetb0 vss {0.15f*wire_scale}
cw_select0_resetb1 select0_resetb1 vss {0.15f*wire_scale}
cw_select0_resetb2 select0_resetb2 vss {0.15f*wire_scale}
cw_select0_resetb3 select0_resetb3 vss {0.15f*wire_scale}
cw_select0_resetb4 select0_resetb4 vss {0.15f*wire_scale}
cw_select1_setb0 select1_setb0 vss {0.15f*wire_scale}
cw_select1_setb1 select1_setb1 vss {0.15f*wire_scale}
cw_select1_setb2 select1_setb2 vss {0.15f*wire_scale}
cw_select1_setb3 select1_setb3 vss {0.15f*wire_scale}
cw_select1_setb4 select1_setb4 vss {0.15f*wire_scale}
cw_select1_resetb0 select1_resetb0 vss {0.15f*wire_scale}
cw_select1_resetb1 select1_resetb1 vss {0.15f*wire_scale}
cw_select1_resetb2 select1_resetb2 vss {0.15f*wire_scale}
cw_select1_resetb3 select1_resetb3 vss {0.15f*wire_scale}
cw_select1_resetb4 select1_resetb4 vss {0.15f*wire_scale}
cw_select2_setb0 select2_setb0 vss {0.15f*wire_scale}
cw_select2_setb1 select2_setb1 vss {0.15f*wire_scale}
cw_select2_setb2 select2_setb2 vss {0.15f*wire_scale}
cw_select2_setb3 select2_setb3 vss {0.15f*wire_scale}
cw_select2_setb4 select2_setb4 vss {0.15f*wire_scale}
cw_select2_resetb0 select2_resetb0 vss {0.15f*wire_scale}
cw_select2_resetb1 select2_resetb1 vss {0.15f*wire_scale}
cw_select2_resetb2 select2_resetb2 vss {0.15f*wire_scale}
cw_select2_resetb3 select2_resetb3 vss {0.15f*wire_scale}
cw_select2_resetb4 select2_resetb4 vss {0.15f*wire_scale}
cw_select3_setb0 select3_setb0 vss {0.15f*wire_scale}
cw_select3_setb1 select3_setb1 vss {0.15f*wire_scale}
cw_select3_setb2 select3_setb2 vss {0.15f*wire_scale}
cw_select3_setb3 select3_setb3 vss {0.15f*wire_scale}
cw_select3_setb4 select3_setb4 vss {0.15f*wire_scale}
cw_select3_resetb0 select3_resetb0 vss {0.15f*wire_scale}
cw_select3_resetb1 select3_resetb1 vss {0.15f*wire_scale}
cw_select3_resetb2 select3_resetb2 vss {0.15f*wire_scale}
cw_select3_resetb3 select3_resetb3 vss {0.15f*wire_scale}
cw_select3_resetb4 select3_resetb4 vss {0.15f*wire_scale}
cw_select4_setb0 select4_setb0 vss {0.15f*wire_scale}
cw_select4_setb1 select4_setb1 vss {0.15f*wire_scale}
cw_select4_setb2 select4_setb2 vss {0.15f*wire_scale}
cw_select4_setb3 select4_setb3 vss {0.15f*wire_scale}
cw_select4_setb4 select4_setb4 vss {0.15f*wire_scale}
cw_select4_resetb0 select4_resetb0 vss {0.15f*wire_scale}
cw_select4_resetb1 select4_resetb1 vss {0.15f*wire_scale}
cw_select4_resetb2 select4_resetb2 vss {0.15f*wire_scale}
cw_select4_resetb3 select4_resetb3 vss {0.15f*wire_scale}
cw_select4_resetb4 select4_resetb4 vss {0.15f*wire_scale}
cw_select5_setb0 select5_setb0 vss {0.15f*wire_scale}
cw_select5_setb1 select5_setb1 vss {0.15f*wire_scale}
cw_select5_setb2 select5_setb2 vss {0.15f*wire_scale}
cw_select5_setb3 select5_setb3 vss {0.15f*wire_scale}
cw_select5_setb4 select5_setb4 vss {0.15f*wire_scale}
cw_select5_resetb0 select5_resetb0 vss {0.15f*wire_scale}
cw_select5_resetb1 select5_resetb1 vss {0.15f*wire_scale}
cw_select5_resetb2 select5_resetb2 vss {0.15f*wire_scale}
cw_select5_resetb3 select5_resetb3 vss {0.15f*wire_scale}
cw_select5_resetb4 select5_resetb4 vss {0.15f*wire_scale}
cw_select6_setb0 select6_setb0 vss {0.15f*wire_scale}
cw_select6_setb1 select6_setb1 vss {0.15f*wire_scale}
cw_select6_setb2 select6_setb2 vss {0.15f*wire_scale}
cw_select6_setb3 select6_setb3 vss {0.15f*wire_scale}
cw_select6_setb4 select6_setb4 vss {0.15f*wire_scale}
cw_select6_resetb0 select6_resetb0 vss {0.15f*wire_scale}
cw_select6_resetb1 select6_resetb1 vss {0.15f*wire_scale}
cw_select6_resetb2 select6_resetb2 vss {0.15f*wire_scale}
cw_select6_resetb3 select6_resetb3 vss {0.15f*wire_scale}
cw_select6_resetb4 select6_resetb4 vss {0.15f*wire_scale}
cw_select7_setb0 select7_setb0 vss {0.15f*wire_scale}
cw_select7_setb1 select7_setb1 vss {0.15f*wire_scale}
cw_select7_setb2 select7_setb2 vss {0.15f*wire_scale}
cw_select7_setb3 select7_setb3 vss {0.15f*wire_scale}
cw_select7_setb4 select7_setb4 vss {0.15f*wire_scale}
cw_select7_resetb0 select7_resetb0 vss {0.15f*wire_scale}
cw_select7_resetb1 select7_resetb1 vss {0.15f*wire_scale}
cw_select7_resetb2 select7_resetb2 vss {0.15f*wire_scale}
cw_select7_resetb3 select7_resetb3 vss {0.15f*wire_scale}
cw_select7_resetb4 select7_resetb4 vss {0.15f*wire_scale}
cw_select8_setb0 select8_setb0 vss {0.15f*wire_scale}
cw_select8_setb1 select8_setb1 vss {0.15f*wire_scale}
cw_select8_setb2 select8_setb2 vss {0.15f*wire_scale}
cw_select8_setb3 select8_setb3 vss {0.15f*wire_scale}
cw_select8_setb4 select8_setb4 vss {0.15f*wire_scale}
cw_select8_resetb0 select8_resetb0 vss {0.15f*wire_scale}
cw_select8_resetb1 select8_resetb1 vss {0.15f*wire_scale}
cw_select8_resetb2 select8_resetb2 vss {0.15f*wire_scale}
cw_select8_resetb3 select8_resetb3 vss {0.15f*wire_scale}
cw_select8_resetb4 select8_resetb4 vss {0.15f*wire_scale}
cw_select9_setb0 select9_setb0 vss {0.15f*wire_scale}
cw_select9_setb1 select9_setb1 vss {0.15f*wire_scale}
cw_select9_setb2 select9_setb2 vss {0.15f*wire_scale}
cw_select9_setb3 select9_setb3 vss {0.15f*wire_scale}
cw_select9_setb4 select9_setb4 vss {0.15f*wire_scale}
cw_select9_resetb0 select9_resetb0 vss {0.15f*wire_scale}
cw_select9_resetb1 select9_resetb1 vss {0.15f*wire_scale}
cw_select9_resetb2 select9_resetb2 vss {0.15f*wire_scale}
cw_select9_resetb3 select9_resetb3 vss {0.15f*wire_scale}
cw_select9_resetb4 select9_resetb4 vss {0.15f*wire_scale}
cw_select10_setb0 select10_setb0 vss {0.15f*wire_scale}
cw_select10_setb1 select10_setb1 vss {0.15f*wire_scale}
cw_select10_setb2 select10_setb2 vss {0.15f*wire_scale}
cw_select10_setb3 select10_setb3 vss {0.15f*wire_scale}
cw_select10_setb4 select10_setb4 vss {0.15f*wire_scale}
cw_select10_resetb0 select10_resetb0 vss {0.15f*wire_scale}
cw_select10_resetb1 select10_resetb1 vss {0.15f*wire_scale}
cw_select10_resetb2 select10_resetb2 vss {0.15f*wire_scale}
cw_select10_resetb3 select10_resetb3 vss {0.15f*wire_scale}
cw_select10_resetb4 select10_resetb4 vss {0.15f*wire_scale}
cw_select11_setb0 select11_setb0 vss {0.15f*wire_scale}
cw_select11_setb1 select11_setb1 vss {0.15f*wire_scale}
cw_select11_setb2 select11_setb2 vss {0.15f*wire_scale}
cw_select11_setb3 select11_setb3 vss {0.15f*wire_scale}
cw_select11_setb4 select11_setb4 vss {0.15f*wire_scale}
cw_select11_resetb0 select11_resetb0 vss {0.15f*wire_scale}
cw_select11_resetb1 select11_resetb1 vss {0.15f*wire_scale}
cw_select11_resetb2 select11_resetb2 vss {0.15f*wire_scale}
cw_select11_resetb3 select11_resetb3 vss {0.15f*wire_scale}
cw_select11_resetb4 select11_resetb4 vss {0.15f*wire_scale}
cw_select12_setb0 select12_setb0 vss {0.15f*wire_scale}
cw_select12_setb1 select12_setb1 vss {0.15f*wire_scale}
cw_select12_setb2 select12_setb2 vss {0.15f*wire_scale}
cw_select12_setb3 select12_setb3 vss {0.15f*wire_scale}
cw_select12_setb4 select12_setb4 vss {0.15f*wire_scale}
cw_select12_resetb0 select12_resetb0 vss {0.15f*wire_scale}
cw_select12_resetb1 select12_resetb1 vss {0.15f*wire_scale}
cw_select12_resetb2 select12_resetb2 vss {0.15f*wire_scale}
cw_select12_resetb3 select12_resetb3 vss {0.15f*wire_scale}
cw_select12_resetb4 select12_resetb4 vss {0.15f*wire_scale}
cw_select13_setb0 select13_setb0 vss {0.15f*wire_scale}
cw_select13_setb1 select13_setb1 vss {0.15f*wire_scale}
cw_select13_setb2 select13_setb2 vss {0.15f*wire_scale}
cw_select13_setb3 select13_setb3 vss {0.15f*wire_scale}
cw_select13_setb4 select13_setb4 vss {0.15f*wire_scale}
cw_select13_resetb0 select13_resetb0 vss {0.15f*wire_scale}
cw_select13_resetb1 select13_resetb1 vss {0.15f*wire_scale}
cw_select13_resetb2 select13_resetb2 vss {0.15f*wire_scale}
cw_select13_resetb3 select13_resetb3 vss {0.15f*wire_scale}
cw_select13_resetb4 select13_resetb4 vss {0.15f*wire_scale}
cw_select14_setb0 select14_setb0 vss {0.15f*wire_scale}
cw_select14_setb1 select14_setb1 vss {0.15f*wire_scale}
cw_select14_setb2 select14_setb2 vss {0.15f*wire_scale}
cw_select14_setb3 select14_setb3 vss {0.15f*wire_scale}
cw_select14_setb4 select14_setb4 vss {0.15f*wire_scale}
cw_select14_resetb0 select14_resetb0 vss {0.15f*wire_scale}
cw_select14_resetb1 select14_resetb1 vss {0.15f*wire_scale}
cw_select14_resetb2 select14_resetb2 vss {0.15f*wire_scale}
cw_select14_resetb3 select14_resetb3 vss {0.15f*wire_scale}
cw_select14_resetb4 select14_resetb4 vss {0.15f*wire_scale}
cw_select15_setb0 select15_setb0 vss {0.15f*wire_scale}
cw_select15_setb1 select15_setb1 vss {0.15f*wire_scale}
cw_select15_setb2 select15_setb2 vss {0.15f*wire_scale}
cw_select15_setb3 select15_setb3 vss {0.15f*wire_scale}
cw_select15_setb4 select15_setb4 vss {0.15f*wire_scale}
cw_select15_resetb0 select15_resetb0 vss {0.15f*wire_scale}
cw_select15_resetb1 select15_resetb1 vss {0.15f*wire_scale}
cw_select15_resetb2 select15_resetb2 vss {0.15f*wire_scale}
cw_select15_resetb3 select15_resetb3 vss {0.15f*wire_scale}
cw_select15_resetb4 select15_resetb4 vss {0.15f*wire_scale}
.ends rx_lane
