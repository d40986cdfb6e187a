* deserialiser, 16 samples a ring cycle into four banks
.subckt deser s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk6 clk14 clk12 sel0 sel1 sel2
+ sel3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 vdd_d vss

* clock buffers
* each phase tap sees one small inverter, so the sampler on the same tap keeps its edge.
* The retime clocks pass four slow inverters more, which move the retime edge later, because
* samplers 7 and 15 settle only a few ps ahead of phases 14 and 6 at 2.75 GHz.
Nretime14delay1n retime14delay1 clk14 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; delay stage, rvt and one fin
Nretime14delay1p retime14delay1 clk14 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime14delay2n retime14delay2 retime14delay1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the first delay stage
Nretime14delay2p retime14delay2 retime14delay1 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime14delay3n retime14delay3 retime14delay2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the first delay stage
Nretime14delay3p retime14delay3 retime14delay2 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime14delay4n retime14delay4 retime14delay3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as the first delay stage
Nretime14delay4p retime14delay4 retime14delay3 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime14bn retime14b retime14delay4 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; drives clkb of eight flops and the second inverter
Nretime14bp retime14b retime14delay4 vdd_d vdd_d pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; matches the nmos
Nretime14n retime14 retime14b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; drives clk of eight flops
Nretime14p retime14 retime14b vdd_d vdd_d pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; matches the nmos
Nretime6delay1n retime6delay1 clk6 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as on phase 14
Nretime6delay1p retime6delay1 clk6 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime6delay2n retime6delay2 retime6delay1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as on phase 14
Nretime6delay2p retime6delay2 retime6delay1 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime6delay3n retime6delay3 retime6delay2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as on phase 14
Nretime6delay3p retime6delay3 retime6delay2 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime6delay4n retime6delay4 retime6delay3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as on phase 14
Nretime6delay4p retime6delay4 retime6delay3 vdd_d vdd_d pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nretime6bn retime6b retime6delay4 vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; as on phase 14
Nretime6bp retime6b retime6delay4 vdd_d vdd_d pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; matches the nmos
Nretime6n retime6 retime6b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; as on phase 14
Nretime6p retime6 retime6b vdd_d vdd_d pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; matches the nmos
Ncollect12bn collect12b clk12 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; drives the second inverter only
Ncollect12bp collect12b clk12 vdd_d vdd_d pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the nmos
Ncollect12n collect12 collect12b vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; drives the four clock gates
Ncollect12p collect12 collect12b vdd_d vdd_d pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; matches the nmos

* retime, samplers 0-7 on phase 14
xretime0 s0 retime14 retime14b r0 vdd_d vss retime_flop
xretime1 s1 retime14 retime14b r1 vdd_d vss retime_flop
xretime2 s2 retime14 retime14b r2 vdd_d vss retime_flop
xretime3 s3 retime14 retime14b r3 vdd_d vss retime_flop
xretime4 s4 retime14 retime14b r4 vdd_d vss retime_flop
xretime5 s5 retime14 retime14b r5 vdd_d vss retime_flop
xretime6 s6 retime14 retime14b r6 vdd_d vss retime_flop
xretime7 s7 retime14 retime14b r7 vdd_d vss retime_flop

* retime, samplers 8-15 on phase 6 of the next cycle
xretime8 s8 retime6 retime6b r8 vdd_d vss retime_flop
xretime9 s9 retime6 retime6b r9 vdd_d vss retime_flop
xretime10 s10 retime6 retime6b r10 vdd_d vss retime_flop
xretime11 s11 retime6 retime6b r11 vdd_d vss retime_flop
xretime12 s12 retime6 retime6b r12 vdd_d vss retime_flop
xretime13 s13 retime6 retime6b r13 vdd_d vss retime_flop
xretime14 s14 retime6 retime6b r14 vdd_d vss retime_flop
xretime15 s15 retime6 retime6b r15 vdd_d vss retime_flop

* bank clocks on phase 12
xgate0 sel0 collect12 gclk0 gclkb0 vdd_d vss clock_gate
xgate1 sel1 collect12 gclk1 gclkb1 vdd_d vss clock_gate
xgate2 sel2 collect12 gclk2 gclkb2 vdd_d vss clock_gate
xgate3 sel3 collect12 gclk3 gclkb3 vdd_d vss clock_gate

* word_divider loads the banks in order, so bank 0 holds the oldest cycle at the wclk rising edge

* bank 0, oldest cycle
xbank0_0 r0 gclk0 gclkb0 d0 vdd_d vss retime_flop
xbank0_1 r1 gclk0 gclkb0 d1 vdd_d vss retime_flop
xbank0_2 r2 gclk0 gclkb0 d2 vdd_d vss retime_flop
xbank0_3 r3 gclk0 gclkb0 d3 vdd_d vss retime_flop
xbank0_4 r4 gclk0 gclkb0 d4 vdd_d vss retime_flop
xbank0_5 r5 gclk0 gclkb0 d5 vdd_d vss retime_flop
xbank0_6 r6 gclk0 gclkb0 d6 vdd_d vss retime_flop
xbank0_7 r7 gclk0 gclkb0 d7 vdd_d vss retime_flop
xbank0_8 r8 gclk0 gclkb0 d8 vdd_d vss retime_flop
xbank0_9 r9 gclk0 gclkb0 d9 vdd_d vss retime_flop
xbank0_10 r10 gclk0 gclkb0 d10 vdd_d vss retime_flop
xbank0_11 r11 gclk0 gclkb0 d11 vdd_d vss retime_flop
xbank0_12 r12 gclk0 gclkb0 d12 vdd_d vss retime_flop
xbank0_13 r13 gclk0 gclkb0 d13 vdd_d vss retime_flop
xbank0_14 r14 gclk0 gclkb0 d14 vdd_d vss retime_flop
xbank0_15 r15 gclk0 gclkb0 d15 vdd_d vss retime_flop

* bank 1
xbank1_0 r0 gclk1 gclkb1 d16 vdd_d vss retime_flop
xbank1_1 r1 gclk1 gclkb1 d17 vdd_d vss retime_flop
xbank1_2 r2 gclk1 gclkb1 d18 vdd_d vss retime_flop
xbank1_3 r3 gclk1 gclkb1 d19 vdd_d vss retime_flop
xbank1_4 r4 gclk1 gclkb1 d20 vdd_d vss retime_flop
xbank1_5 r5 gclk1 gclkb1 d21 vdd_d vss retime_flop
xbank1_6 r6 gclk1 gclkb1 d22 vdd_d vss retime_flop
xbank1_7 r7 gclk1 gclkb1 d23 vdd_d vss retime_flop
xbank1_8 r8 gclk1 gclkb1 d24 vdd_d vss retime_flop
xbank1_9 r9 gclk1 gclkb1 d25 vdd_d vss retime_flop
xbank1_10 r10 gclk1 gclkb1 d26 vdd_d vss retime_flop
xbank1_11 r11 gclk1 gclkb1 d27 vdd_d vss retime_flop
xbank1_12 r12 gclk1 gclkb1 d28 vdd_d vss retime_flop
xbank1_13 r13 gclk1 gclkb1 d29 vdd_d vss retime_flop
xbank1_14 r14 gclk1 gclkb1 d30 vdd_d vss retime_flop
xbank1_15 r15 gclk1 gclkb1 d31 vdd_d vss retime_flop

* bank 2
xbank2_0 r0 gclk2 gclkb2 d32 vdd_d vss retime_flop
xbank2_1 r1 gclk2 gclkb2 d33 vdd_d vss retime_flop
xbank2_2 r2 gclk2 gclkb2 d34 vdd_d vss retime_flop
xbank2_3 r3 gclk2 gclkb2 d35 vdd_d vss retime_flop
xbank2_4 r4 gclk2 gclkb2 d36 vdd_d vss retime_flop
xbank2_5 r5 gclk2 gclkb2 d37 vdd_d vss retime_flop
xbank2_6 r6 gclk2 gclkb2 d38 vdd_d vss retime_flop
xbank2_7 r7 gclk2 gclkb2 d39 vdd_d vss retime_flop
xbank2_8 r8 gclk2 gclkb2 d40 vdd_d vss retime_flop
xbank2_9 r9 gclk2 gclkb2 d41 vdd_d vss retime_flop
xbank2_10 r10 gclk2 gclkb2 d42 vdd_d vss retime_flop
xbank2_11 r11 gclk2 gclkb2 d43 vdd_d vss retime_flop
xbank2_12 r12 gclk2 gclkb2 d44 vdd_d vss retime_flop
xbank2_13 r13 gclk2 gclkb2 d45 vdd_d vss retime_flop
xbank2_14 r14 gclk2 gclkb2 d46 vdd_d vss retime_flop
xbank2_15 r15 gclk2 gclkb2 d47 vdd_d vss retime_flop

* bank 3, newest cycle
xbank3_0 r0 gclk3 gclkb3 d48 vdd_d vss retime_flop
xbank3_1 r1 gclk3 gclkb3 d49 vdd_d vss retime_flop
xbank3_2 r2 gclk3 gclkb3 d50 vdd_d vss retime_flop
xbank3_3 r3 gclk3 gclkb3 d51 vdd_d vss retime_flop
xbank3_4 r4 gclk3 gclkb3 d52 vdd_d vss retime_flop
xbank3_5 r5 gclk3 gclkb3 d53 vdd_d vss retime_flop
xbank3_6 r6 gclk3 gclkb3 d54 vdd_d vss retime_flop
xbank3_7 r7 gclk3 gclkb3 d55 vdd_d vss retime_flop
xbank3_8 r8 gclk3 gclkb3 d56 vdd_d vss retime_flop
xbank3_9 r9 gclk3 gclkb3 d57 vdd_d vss retime_flop
xbank3_10 r10 gclk3 gclkb3 d58 vdd_d vss retime_flop
xbank3_11 r11 gclk3 gclkb3 d59 vdd_d vss retime_flop
xbank3_12 r12 gclk3 gclkb3 d60 vdd_d vss retime_flop
xbank3_13 r13 gclk3 gclkb3 d61 vdd_d vss retime_flop
xbank3_14 r14 gclk3 gclkb3 d62 vdd_d vss retime_flop
xbank3_15 r15 gclk3 gclkb3 d63 vdd_d vss retime_flop

* wire loads
Cwretime14delay1 retime14delay1 vss {0.15f*wire_scale}
Cwretime14delay2 retime14delay2 vss {0.15f*wire_scale}
Cwretime14delay3 retime14delay3 vss {0.15f*wire_scale}
Cwretime14delay4 retime14delay4 vss {0.15f*wire_scale}
Cwretime14b retime14b vss {0.15f*wire_scale}
Cwretime14 retime14 vss {0.15f*wire_scale}
Cwretime6delay1 retime6delay1 vss {0.15f*wire_scale}
Cwretime6delay2 retime6delay2 vss {0.15f*wire_scale}
Cwretime6delay3 retime6delay3 vss {0.15f*wire_scale}
Cwretime6delay4 retime6delay4 vss {0.15f*wire_scale}
Cwretime6b retime6b vss {0.15f*wire_scale}
Cwretime6 retime6 vss {0.15f*wire_scale}
Cwcollect12b collect12b vss {0.15f*wire_scale}
Cwcollect12 collect12 vss {0.15f*wire_scale}
Cwr0 r0 vss {0.15f*wire_scale}
Cwr1 r1 vss {0.15f*wire_scale}
Cwr2 r2 vss {0.15f*wire_scale}
Cwr3 r3 vss {0.15f*wire_scale}
Cwr4 r4 vss {0.15f*wire_scale}
Cwr5 r5 vss {0.15f*wire_scale}
Cwr6 r6 vss {0.15f*wire_scale}
Cwr7 r7 vss {0.15f*wire_scale}
Cwr8 r8 vss {0.15f*wire_scale}
Cwr9 r9 vss {0.15f*wire_scale}
Cwr10 r10 vss {0.15f*wire_scale}
Cwr11 r11 vss {0.15f*wire_scale}
Cwr12 r12 vss {0.15f*wire_scale}
Cwr13 r13 vss {0.15f*wire_scale}
Cwr14 r14 vss {0.15f*wire_scale}
Cwr15 r15 vss {0.15f*wire_scale}
Cwgclk0 gclk0 vss {0.15f*wire_scale}
Cwgclk1 gclk1 vss {0.15f*wire_scale}
Cwgclk2 gclk2 vss {0.15f*wire_scale}
Cwgclk3 gclk3 vss {0.15f*wire_scale}
Cwgclkb0 gclkb0 vss {0.15f*wire_scale}
Cwgclkb1 gclkb1 vss {0.15f*wire_scale}
Cwgclkb2 gclkb2 vss {0.15f*wire_scale}
Cwgclkb3 gclkb3 vss {0.15f*wire_scale}
.ends deser
