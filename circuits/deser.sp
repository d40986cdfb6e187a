* deserialiser, 16 samples a ring cycle into four banks
.subckt deser s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk6 clk14 clk12 sel0 sel1 sel2
+ sel3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 vdd_d vss

* retime, samplers 0-7 on phase 14
xretime0 vss vdd_d clk14 s0 r0 DFFHQNx1_ASAP7_75t_R
xretime1 vss vdd_d clk14 s1 r1 DFFHQNx1_ASAP7_75t_R
xretime2 vss vdd_d clk14 s2 r2 DFFHQNx1_ASAP7_75t_R
xretime3 vss vdd_d clk14 s3 r3 DFFHQNx1_ASAP7_75t_R
xretime4 vss vdd_d clk14 s4 r4 DFFHQNx1_ASAP7_75t_R
xretime5 vss vdd_d clk14 s5 r5 DFFHQNx1_ASAP7_75t_R
xretime6 vss vdd_d clk14 s6 r6 DFFHQNx1_ASAP7_75t_R
xretime7 vss vdd_d clk14 s7 r7 DFFHQNx1_ASAP7_75t_R

* retime, samplers 8-15 on phase 6 of the next cycle
xretime8 vss vdd_d clk6 s8 r8 DFFHQNx1_ASAP7_75t_R
xretime9 vss vdd_d clk6 s9 r9 DFFHQNx1_ASAP7_75t_R
xretime10 vss vdd_d clk6 s10 r10 DFFHQNx1_ASAP7_75t_R
xretime11 vss vdd_d clk6 s11 r11 DFFHQNx1_ASAP7_75t_R
xretime12 vss vdd_d clk6 s12 r12 DFFHQNx1_ASAP7_75t_R
xretime13 vss vdd_d clk6 s13 r13 DFFHQNx1_ASAP7_75t_R
xretime14 vss vdd_d clk6 s14 r14 DFFHQNx1_ASAP7_75t_R
xretime15 vss vdd_d clk6 s15 r15 DFFHQNx1_ASAP7_75t_R

* bank clocks, one ICG per bank on phase 12
xgate0 vss vdd_d sel0 vss clk12 gclk0 ICGx1_ASAP7_75t_R
xgate1 vss vdd_d sel1 vss clk12 gclk1 ICGx1_ASAP7_75t_R
xgate2 vss vdd_d sel2 vss clk12 gclk2 ICGx1_ASAP7_75t_R
xgate3 vss vdd_d sel3 vss clk12 gclk3 ICGx1_ASAP7_75t_R

* the retime flops hand on inverted samples and the bank flops invert them back
* word_divider loads the banks in order, so bank 0 holds the oldest cycle at the wclk rising edge

* bank 0, oldest cycle
xbank0_0 vss vdd_d gclk0 r0 d0 DFFHQNx1_ASAP7_75t_R
xbank0_1 vss vdd_d gclk0 r1 d1 DFFHQNx1_ASAP7_75t_R
xbank0_2 vss vdd_d gclk0 r2 d2 DFFHQNx1_ASAP7_75t_R
xbank0_3 vss vdd_d gclk0 r3 d3 DFFHQNx1_ASAP7_75t_R
xbank0_4 vss vdd_d gclk0 r4 d4 DFFHQNx1_ASAP7_75t_R
xbank0_5 vss vdd_d gclk0 r5 d5 DFFHQNx1_ASAP7_75t_R
xbank0_6 vss vdd_d gclk0 r6 d6 DFFHQNx1_ASAP7_75t_R
xbank0_7 vss vdd_d gclk0 r7 d7 DFFHQNx1_ASAP7_75t_R
xbank0_8 vss vdd_d gclk0 r8 d8 DFFHQNx1_ASAP7_75t_R
xbank0_9 vss vdd_d gclk0 r9 d9 DFFHQNx1_ASAP7_75t_R
xbank0_10 vss vdd_d gclk0 r10 d10 DFFHQNx1_ASAP7_75t_R
xbank0_11 vss vdd_d gclk0 r11 d11 DFFHQNx1_ASAP7_75t_R
xbank0_12 vss vdd_d gclk0 r12 d12 DFFHQNx1_ASAP7_75t_R
xbank0_13 vss vdd_d gclk0 r13 d13 DFFHQNx1_ASAP7_75t_R
xbank0_14 vss vdd_d gclk0 r14 d14 DFFHQNx1_ASAP7_75t_R
xbank0_15 vss vdd_d gclk0 r15 d15 DFFHQNx1_ASAP7_75t_R

* bank 1
xbank1_0 vss vdd_d gclk1 r0 d16 DFFHQNx1_ASAP7_75t_R
xbank1_1 vss vdd_d gclk1 r1 d17 DFFHQNx1_ASAP7_75t_R
xbank1_2 vss vdd_d gclk1 r2 d18 DFFHQNx1_ASAP7_75t_R
xbank1_3 vss vdd_d gclk1 r3 d19 DFFHQNx1_ASAP7_75t_R
xbank1_4 vss vdd_d gclk1 r4 d20 DFFHQNx1_ASAP7_75t_R
xbank1_5 vss vdd_d gclk1 r5 d21 DFFHQNx1_ASAP7_75t_R
xbank1_6 vss vdd_d gclk1 r6 d22 DFFHQNx1_ASAP7_75t_R
xbank1_7 vss vdd_d gclk1 r7 d23 DFFHQNx1_ASAP7_75t_R
xbank1_8 vss vdd_d gclk1 r8 d24 DFFHQNx1_ASAP7_75t_R
xbank1_9 vss vdd_d gclk1 r9 d25 DFFHQNx1_ASAP7_75t_R
xbank1_10 vss vdd_d gclk1 r10 d26 DFFHQNx1_ASAP7_75t_R
xbank1_11 vss vdd_d gclk1 r11 d27 DFFHQNx1_ASAP7_75t_R
xbank1_12 vss vdd_d gclk1 r12 d28 DFFHQNx1_ASAP7_75t_R
xbank1_13 vss vdd_d gclk1 r13 d29 DFFHQNx1_ASAP7_75t_R
xbank1_14 vss vdd_d gclk1 r14 d30 DFFHQNx1_ASAP7_75t_R
xbank1_15 vss vdd_d gclk1 r15 d31 DFFHQNx1_ASAP7_75t_R

* bank 2
xbank2_0 vss vdd_d gclk2 r0 d32 DFFHQNx1_ASAP7_75t_R
xbank2_1 vss vdd_d gclk2 r1 d33 DFFHQNx1_ASAP7_75t_R
xbank2_2 vss vdd_d gclk2 r2 d34 DFFHQNx1_ASAP7_75t_R
xbank2_3 vss vdd_d gclk2 r3 d35 DFFHQNx1_ASAP7_75t_R
xbank2_4 vss vdd_d gclk2 r4 d36 DFFHQNx1_ASAP7_75t_R
xbank2_5 vss vdd_d gclk2 r5 d37 DFFHQNx1_ASAP7_75t_R
xbank2_6 vss vdd_d gclk2 r6 d38 DFFHQNx1_ASAP7_75t_R
xbank2_7 vss vdd_d gclk2 r7 d39 DFFHQNx1_ASAP7_75t_R
xbank2_8 vss vdd_d gclk2 r8 d40 DFFHQNx1_ASAP7_75t_R
xbank2_9 vss vdd_d gclk2 r9 d41 DFFHQNx1_ASAP7_75t_R
xbank2_10 vss vdd_d gclk2 r10 d42 DFFHQNx1_ASAP7_75t_R
xbank2_11 vss vdd_d gclk2 r11 d43 DFFHQNx1_ASAP7_75t_R
xbank2_12 vss vdd_d gclk2 r12 d44 DFFHQNx1_ASAP7_75t_R
xbank2_13 vss vdd_d gclk2 r13 d45 DFFHQNx1_ASAP7_75t_R
xbank2_14 vss vdd_d gclk2 r14 d46 DFFHQNx1_ASAP7_75t_R
xbank2_15 vss vdd_d gclk2 r15 d47 DFFHQNx1_ASAP7_75t_R

* bank 3, newest cycle
xbank3_0 vss vdd_d gclk3 r0 d48 DFFHQNx1_ASAP7_75t_R
xbank3_1 vss vdd_d gclk3 r1 d49 DFFHQNx1_ASAP7_75t_R
xbank3_2 vss vdd_d gclk3 r2 d50 DFFHQNx1_ASAP7_75t_R
xbank3_3 vss vdd_d gclk3 r3 d51 DFFHQNx1_ASAP7_75t_R
xbank3_4 vss vdd_d gclk3 r4 d52 DFFHQNx1_ASAP7_75t_R
xbank3_5 vss vdd_d gclk3 r5 d53 DFFHQNx1_ASAP7_75t_R
xbank3_6 vss vdd_d gclk3 r6 d54 DFFHQNx1_ASAP7_75t_R
xbank3_7 vss vdd_d gclk3 r7 d55 DFFHQNx1_ASAP7_75t_R
xbank3_8 vss vdd_d gclk3 r8 d56 DFFHQNx1_ASAP7_75t_R
xbank3_9 vss vdd_d gclk3 r9 d57 DFFHQNx1_ASAP7_75t_R
xbank3_10 vss vdd_d gclk3 r10 d58 DFFHQNx1_ASAP7_75t_R
xbank3_11 vss vdd_d gclk3 r11 d59 DFFHQNx1_ASAP7_75t_R
xbank3_12 vss vdd_d gclk3 r12 d60 DFFHQNx1_ASAP7_75t_R
xbank3_13 vss vdd_d gclk3 r13 d61 DFFHQNx1_ASAP7_75t_R
xbank3_14 vss vdd_d gclk3 r14 d62 DFFHQNx1_ASAP7_75t_R
xbank3_15 vss vdd_d gclk3 r15 d63 DFFHQNx1_ASAP7_75t_R

* wire loads
cwr0 r0 vss {0.15f*wire_scale}
cwr1 r1 vss {0.15f*wire_scale}
cwr2 r2 vss {0.15f*wire_scale}
cwr3 r3 vss {0.15f*wire_scale}
cwr4 r4 vss {0.15f*wire_scale}
cwr5 r5 vss {0.15f*wire_scale}
cwr6 r6 vss {0.15f*wire_scale}
cwr7 r7 vss {0.15f*wire_scale}
cwr8 r8 vss {0.15f*wire_scale}
cwr9 r9 vss {0.15f*wire_scale}
cwr10 r10 vss {0.15f*wire_scale}
cwr11 r11 vss {0.15f*wire_scale}
cwr12 r12 vss {0.15f*wire_scale}
cwr13 r13 vss {0.15f*wire_scale}
cwr14 r14 vss {0.15f*wire_scale}
cwr15 r15 vss {0.15f*wire_scale}
cwgclk0 gclk0 vss {0.15f*wire_scale}
cwgclk1 gclk1 vss {0.15f*wire_scale}
cwgclk2 gclk2 vss {0.15f*wire_scale}
cwgclk3 gclk3 vss {0.15f*wire_scale}
.ends deser
