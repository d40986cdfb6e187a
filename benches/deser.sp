* deser and word divider between stand-ins for the phase buffer taps, the samplers and the logic
.subckt deser_bench tap4 tap6 tap12 tap14 latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7
+ latch8 latch9 latch10 latch11 latch12 latch13 latch14 latch15 wclk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33
+ d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57
+ d58 d59 d60 d61 d62 d63 vdd_d vss

* phase buffer taps, about 200 ohm for an inverter of a few fins
rtap4 tap4 clk4 {200*res_scale}
rtap6 tap6 clk6 {200*res_scale}
rtap12 tap12 clk12 {200*res_scale}
rtap14 tap14 clk14 {200*res_scale}

* sr latch outputs, about 2k for a stacked nfin 2 nand
rlatch0 latch0 s0 {2k*res_scale}
rlatch1 latch1 s1 {2k*res_scale}
rlatch2 latch2 s2 {2k*res_scale}
rlatch3 latch3 s3 {2k*res_scale}
rlatch4 latch4 s4 {2k*res_scale}
rlatch5 latch5 s5 {2k*res_scale}
rlatch6 latch6 s6 {2k*res_scale}
rlatch7 latch7 s7 {2k*res_scale}
rlatch8 latch8 s8 {2k*res_scale}
rlatch9 latch9 s9 {2k*res_scale}
rlatch10 latch10 s10 {2k*res_scale}
rlatch11 latch11 s11 {2k*res_scale}
rlatch12 latch12 s12 {2k*res_scale}
rlatch13 latch13 s13 {2k*res_scale}
rlatch14 latch14 s14 {2k*res_scale}
rlatch15 latch15 s15 {2k*res_scale}

* blocks
xdeser s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk6 clk14 clk12 sel0 sel1 sel2 sel3 d0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27
+ d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51
+ d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 vdd_d vss deser
xdiv clk12 clk4 wclk sel0 sel1 sel2 sel3 vdd_d vss word_divider

* first register of the logic, INVx1 has the gate load of a DFFHQNx1 d pin
xload0 vss vdd_d d0 dload0 INVx1_ASAP7_75t_R
xload1 vss vdd_d d1 dload1 INVx1_ASAP7_75t_R
xload2 vss vdd_d d2 dload2 INVx1_ASAP7_75t_R
xload3 vss vdd_d d3 dload3 INVx1_ASAP7_75t_R
xload4 vss vdd_d d4 dload4 INVx1_ASAP7_75t_R
xload5 vss vdd_d d5 dload5 INVx1_ASAP7_75t_R
xload6 vss vdd_d d6 dload6 INVx1_ASAP7_75t_R
xload7 vss vdd_d d7 dload7 INVx1_ASAP7_75t_R
xload8 vss vdd_d d8 dload8 INVx1_ASAP7_75t_R
xload9 vss vdd_d d9 dload9 INVx1_ASAP7_75t_R
xload10 vss vdd_d d10 dload10 INVx1_ASAP7_75t_R
xload11 vss vdd_d d11 dload11 INVx1_ASAP7_75t_R
xload12 vss vdd_d d12 dload12 INVx1_ASAP7_75t_R
xload13 vss vdd_d d13 dload13 INVx1_ASAP7_75t_R
xload14 vss vdd_d d14 dload14 INVx1_ASAP7_75t_R
xload15 vss vdd_d d15 dload15 INVx1_ASAP7_75t_R
xload16 vss vdd_d d16 dload16 INVx1_ASAP7_75t_R
xload17 vss vdd_d d17 dload17 INVx1_ASAP7_75t_R
xload18 vss vdd_d d18 dload18 INVx1_ASAP7_75t_R
xload19 vss vdd_d d19 dload19 INVx1_ASAP7_75t_R
xload20 vss vdd_d d20 dload20 INVx1_ASAP7_75t_R
xload21 vss vdd_d d21 dload21 INVx1_ASAP7_75t_R
xload22 vss vdd_d d22 dload22 INVx1_ASAP7_75t_R
xload23 vss vdd_d d23 dload23 INVx1_ASAP7_75t_R
xload24 vss vdd_d d24 dload24 INVx1_ASAP7_75t_R
xload25 vss vdd_d d25 dload25 INVx1_ASAP7_75t_R
xload26 vss vdd_d d26 dload26 INVx1_ASAP7_75t_R
xload27 vss vdd_d d27 dload27 INVx1_ASAP7_75t_R
xload28 vss vdd_d d28 dload28 INVx1_ASAP7_75t_R
xload29 vss vdd_d d29 dload29 INVx1_ASAP7_75t_R
xload30 vss vdd_d d30 dload30 INVx1_ASAP7_75t_R
xload31 vss vdd_d d31 dload31 INVx1_ASAP7_75t_R
xload32 vss vdd_d d32 dload32 INVx1_ASAP7_75t_R
xload33 vss vdd_d d33 dload33 INVx1_ASAP7_75t_R
xload34 vss vdd_d d34 dload34 INVx1_ASAP7_75t_R
xload35 vss vdd_d d35 dload35 INVx1_ASAP7_75t_R
xload36 vss vdd_d d36 dload36 INVx1_ASAP7_75t_R
xload37 vss vdd_d d37 dload37 INVx1_ASAP7_75t_R
xload38 vss vdd_d d38 dload38 INVx1_ASAP7_75t_R
xload39 vss vdd_d d39 dload39 INVx1_ASAP7_75t_R
xload40 vss vdd_d d40 dload40 INVx1_ASAP7_75t_R
xload41 vss vdd_d d41 dload41 INVx1_ASAP7_75t_R
xload42 vss vdd_d d42 dload42 INVx1_ASAP7_75t_R
xload43 vss vdd_d d43 dload43 INVx1_ASAP7_75t_R
xload44 vss vdd_d d44 dload44 INVx1_ASAP7_75t_R
xload45 vss vdd_d d45 dload45 INVx1_ASAP7_75t_R
xload46 vss vdd_d d46 dload46 INVx1_ASAP7_75t_R
xload47 vss vdd_d d47 dload47 INVx1_ASAP7_75t_R
xload48 vss vdd_d d48 dload48 INVx1_ASAP7_75t_R
xload49 vss vdd_d d49 dload49 INVx1_ASAP7_75t_R
xload50 vss vdd_d d50 dload50 INVx1_ASAP7_75t_R
xload51 vss vdd_d d51 dload51 INVx1_ASAP7_75t_R
xload52 vss vdd_d d52 dload52 INVx1_ASAP7_75t_R
xload53 vss vdd_d d53 dload53 INVx1_ASAP7_75t_R
xload54 vss vdd_d d54 dload54 INVx1_ASAP7_75t_R
xload55 vss vdd_d d55 dload55 INVx1_ASAP7_75t_R
xload56 vss vdd_d d56 dload56 INVx1_ASAP7_75t_R
xload57 vss vdd_d d57 dload57 INVx1_ASAP7_75t_R
xload58 vss vdd_d d58 dload58 INVx1_ASAP7_75t_R
xload59 vss vdd_d d59 dload59 INVx1_ASAP7_75t_R
xload60 vss vdd_d d60 dload60 INVx1_ASAP7_75t_R
xload61 vss vdd_d d61 dload61 INVx1_ASAP7_75t_R
xload62 vss vdd_d d62 dload62 INVx1_ASAP7_75t_R
xload63 vss vdd_d d63 dload63 INVx1_ASAP7_75t_R
xloadw vss vdd_d wclk wload INVx1_ASAP7_75t_R

* wire loads
cwclk4 clk4 vss {0.15f*wire_scale}
cwclk6 clk6 vss {0.15f*wire_scale}
cwclk12 clk12 vss {0.15f*wire_scale}
cwclk14 clk14 vss {0.15f*wire_scale}
cws0 s0 vss {0.15f*wire_scale}
cws1 s1 vss {0.15f*wire_scale}
cws2 s2 vss {0.15f*wire_scale}
cws3 s3 vss {0.15f*wire_scale}
cws4 s4 vss {0.15f*wire_scale}
cws5 s5 vss {0.15f*wire_scale}
cws6 s6 vss {0.15f*wire_scale}
cws7 s7 vss {0.15f*wire_scale}
cws8 s8 vss {0.15f*wire_scale}
cws9 s9 vss {0.15f*wire_scale}
cws10 s10 vss {0.15f*wire_scale}
cws11 s11 vss {0.15f*wire_scale}
cws12 s12 vss {0.15f*wire_scale}
cws13 s13 vss {0.15f*wire_scale}
cws14 s14 vss {0.15f*wire_scale}
cws15 s15 vss {0.15f*wire_scale}
cwsel0 sel0 vss {0.15f*wire_scale}
cwsel1 sel1 vss {0.15f*wire_scale}
cwsel2 sel2 vss {0.15f*wire_scale}
cwsel3 sel3 vss {0.15f*wire_scale}
cwwclk wclk vss {0.15f*wire_scale}
cwd0 d0 vss {0.15f*wire_scale}
cwd1 d1 vss {0.15f*wire_scale}
cwd2 d2 vss {0.15f*wire_scale}
cwd3 d3 vss {0.15f*wire_scale}
cwd4 d4 vss {0.15f*wire_scale}
cwd5 d5 vss {0.15f*wire_scale}
cwd6 d6 vss {0.15f*wire_scale}
cwd7 d7 vss {0.15f*wire_scale}
cwd8 d8 vss {0.15f*wire_scale}
cwd9 d9 vss {0.15f*wire_scale}
cwd10 d10 vss {0.15f*wire_scale}
cwd11 d11 vss {0.15f*wire_scale}
cwd12 d12 vss {0.15f*wire_scale}
cwd13 d13 vss {0.15f*wire_scale}
cwd14 d14 vss {0.15f*wire_scale}
cwd15 d15 vss {0.15f*wire_scale}
cwd16 d16 vss {0.15f*wire_scale}
cwd17 d17 vss {0.15f*wire_scale}
cwd18 d18 vss {0.15f*wire_scale}
cwd19 d19 vss {0.15f*wire_scale}
cwd20 d20 vss {0.15f*wire_scale}
cwd21 d21 vss {0.15f*wire_scale}
cwd22 d22 vss {0.15f*wire_scale}
cwd23 d23 vss {0.15f*wire_scale}
cwd24 d24 vss {0.15f*wire_scale}
cwd25 d25 vss {0.15f*wire_scale}
cwd26 d26 vss {0.15f*wire_scale}
cwd27 d27 vss {0.15f*wire_scale}
cwd28 d28 vss {0.15f*wire_scale}
cwd29 d29 vss {0.15f*wire_scale}
cwd30 d30 vss {0.15f*wire_scale}
cwd31 d31 vss {0.15f*wire_scale}
cwd32 d32 vss {0.15f*wire_scale}
cwd33 d33 vss {0.15f*wire_scale}
cwd34 d34 vss {0.15f*wire_scale}
cwd35 d35 vss {0.15f*wire_scale}
cwd36 d36 vss {0.15f*wire_scale}
cwd37 d37 vss {0.15f*wire_scale}
cwd38 d38 vss {0.15f*wire_scale}
cwd39 d39 vss {0.15f*wire_scale}
cwd40 d40 vss {0.15f*wire_scale}
cwd41 d41 vss {0.15f*wire_scale}
cwd42 d42 vss {0.15f*wire_scale}
cwd43 d43 vss {0.15f*wire_scale}
cwd44 d44 vss {0.15f*wire_scale}
cwd45 d45 vss {0.15f*wire_scale}
cwd46 d46 vss {0.15f*wire_scale}
cwd47 d47 vss {0.15f*wire_scale}
cwd48 d48 vss {0.15f*wire_scale}
cwd49 d49 vss {0.15f*wire_scale}
cwd50 d50 vss {0.15f*wire_scale}
cwd51 d51 vss {0.15f*wire_scale}
cwd52 d52 vss {0.15f*wire_scale}
cwd53 d53 vss {0.15f*wire_scale}
cwd54 d54 vss {0.15f*wire_scale}
cwd55 d55 vss {0.15f*wire_scale}
cwd56 d56 vss {0.15f*wire_scale}
cwd57 d57 vss {0.15f*wire_scale}
cwd58 d58 vss {0.15f*wire_scale}
cwd59 d59 vss {0.15f*wire_scale}
cwd60 d60 vss {0.15f*wire_scale}
cwd61 d61 vss {0.15f*wire_scale}
cwd62 d62 vss {0.15f*wire_scale}
cwd63 d63 vss {0.15f*wire_scale}
.ends deser_bench
