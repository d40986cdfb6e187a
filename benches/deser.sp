deser and word divider between stand-ins for the phase buffer taps, the samplers and the logic
* run in a folder that holds header.spice, cells.spice and stimulus.spice from scripts/deser_bench.py
.include header.spice
.include cells.spice
.include stimulus.spice

vdd vdd_d 0 pwl(0 0 20p {vdd})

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
+ d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 vdd_d 0 deser
xdivider clk12 clk4 wclk sel0 sel1 sel2 sel3 vdd_d 0 word_divider

* first register of the logic, one fin each like the d pin of a kit flip-flop
Nloadn0 dload0 d0 0 0 nmos_rvt l=20n nfin=1
Nloadp0 dload0 d0 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn1 dload1 d1 0 0 nmos_rvt l=20n nfin=1
Nloadp1 dload1 d1 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn2 dload2 d2 0 0 nmos_rvt l=20n nfin=1
Nloadp2 dload2 d2 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn3 dload3 d3 0 0 nmos_rvt l=20n nfin=1
Nloadp3 dload3 d3 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn4 dload4 d4 0 0 nmos_rvt l=20n nfin=1
Nloadp4 dload4 d4 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn5 dload5 d5 0 0 nmos_rvt l=20n nfin=1
Nloadp5 dload5 d5 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn6 dload6 d6 0 0 nmos_rvt l=20n nfin=1
Nloadp6 dload6 d6 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn7 dload7 d7 0 0 nmos_rvt l=20n nfin=1
Nloadp7 dload7 d7 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn8 dload8 d8 0 0 nmos_rvt l=20n nfin=1
Nloadp8 dload8 d8 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn9 dload9 d9 0 0 nmos_rvt l=20n nfin=1
Nloadp9 dload9 d9 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn10 dload10 d10 0 0 nmos_rvt l=20n nfin=1
Nloadp10 dload10 d10 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn11 dload11 d11 0 0 nmos_rvt l=20n nfin=1
Nloadp11 dload11 d11 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn12 dload12 d12 0 0 nmos_rvt l=20n nfin=1
Nloadp12 dload12 d12 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn13 dload13 d13 0 0 nmos_rvt l=20n nfin=1
Nloadp13 dload13 d13 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn14 dload14 d14 0 0 nmos_rvt l=20n nfin=1
Nloadp14 dload14 d14 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn15 dload15 d15 0 0 nmos_rvt l=20n nfin=1
Nloadp15 dload15 d15 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn16 dload16 d16 0 0 nmos_rvt l=20n nfin=1
Nloadp16 dload16 d16 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn17 dload17 d17 0 0 nmos_rvt l=20n nfin=1
Nloadp17 dload17 d17 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn18 dload18 d18 0 0 nmos_rvt l=20n nfin=1
Nloadp18 dload18 d18 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn19 dload19 d19 0 0 nmos_rvt l=20n nfin=1
Nloadp19 dload19 d19 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn20 dload20 d20 0 0 nmos_rvt l=20n nfin=1
Nloadp20 dload20 d20 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn21 dload21 d21 0 0 nmos_rvt l=20n nfin=1
Nloadp21 dload21 d21 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn22 dload22 d22 0 0 nmos_rvt l=20n nfin=1
Nloadp22 dload22 d22 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn23 dload23 d23 0 0 nmos_rvt l=20n nfin=1
Nloadp23 dload23 d23 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn24 dload24 d24 0 0 nmos_rvt l=20n nfin=1
Nloadp24 dload24 d24 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn25 dload25 d25 0 0 nmos_rvt l=20n nfin=1
Nloadp25 dload25 d25 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn26 dload26 d26 0 0 nmos_rvt l=20n nfin=1
Nloadp26 dload26 d26 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn27 dload27 d27 0 0 nmos_rvt l=20n nfin=1
Nloadp27 dload27 d27 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn28 dload28 d28 0 0 nmos_rvt l=20n nfin=1
Nloadp28 dload28 d28 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn29 dload29 d29 0 0 nmos_rvt l=20n nfin=1
Nloadp29 dload29 d29 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn30 dload30 d30 0 0 nmos_rvt l=20n nfin=1
Nloadp30 dload30 d30 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn31 dload31 d31 0 0 nmos_rvt l=20n nfin=1
Nloadp31 dload31 d31 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn32 dload32 d32 0 0 nmos_rvt l=20n nfin=1
Nloadp32 dload32 d32 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn33 dload33 d33 0 0 nmos_rvt l=20n nfin=1
Nloadp33 dload33 d33 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn34 dload34 d34 0 0 nmos_rvt l=20n nfin=1
Nloadp34 dload34 d34 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn35 dload35 d35 0 0 nmos_rvt l=20n nfin=1
Nloadp35 dload35 d35 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn36 dload36 d36 0 0 nmos_rvt l=20n nfin=1
Nloadp36 dload36 d36 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn37 dload37 d37 0 0 nmos_rvt l=20n nfin=1
Nloadp37 dload37 d37 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn38 dload38 d38 0 0 nmos_rvt l=20n nfin=1
Nloadp38 dload38 d38 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn39 dload39 d39 0 0 nmos_rvt l=20n nfin=1
Nloadp39 dload39 d39 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn40 dload40 d40 0 0 nmos_rvt l=20n nfin=1
Nloadp40 dload40 d40 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn41 dload41 d41 0 0 nmos_rvt l=20n nfin=1
Nloadp41 dload41 d41 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn42 dload42 d42 0 0 nmos_rvt l=20n nfin=1
Nloadp42 dload42 d42 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn43 dload43 d43 0 0 nmos_rvt l=20n nfin=1
Nloadp43 dload43 d43 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn44 dload44 d44 0 0 nmos_rvt l=20n nfin=1
Nloadp44 dload44 d44 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn45 dload45 d45 0 0 nmos_rvt l=20n nfin=1
Nloadp45 dload45 d45 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn46 dload46 d46 0 0 nmos_rvt l=20n nfin=1
Nloadp46 dload46 d46 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn47 dload47 d47 0 0 nmos_rvt l=20n nfin=1
Nloadp47 dload47 d47 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn48 dload48 d48 0 0 nmos_rvt l=20n nfin=1
Nloadp48 dload48 d48 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn49 dload49 d49 0 0 nmos_rvt l=20n nfin=1
Nloadp49 dload49 d49 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn50 dload50 d50 0 0 nmos_rvt l=20n nfin=1
Nloadp50 dload50 d50 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn51 dload51 d51 0 0 nmos_rvt l=20n nfin=1
Nloadp51 dload51 d51 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn52 dload52 d52 0 0 nmos_rvt l=20n nfin=1
Nloadp52 dload52 d52 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn53 dload53 d53 0 0 nmos_rvt l=20n nfin=1
Nloadp53 dload53 d53 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn54 dload54 d54 0 0 nmos_rvt l=20n nfin=1
Nloadp54 dload54 d54 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn55 dload55 d55 0 0 nmos_rvt l=20n nfin=1
Nloadp55 dload55 d55 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn56 dload56 d56 0 0 nmos_rvt l=20n nfin=1
Nloadp56 dload56 d56 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn57 dload57 d57 0 0 nmos_rvt l=20n nfin=1
Nloadp57 dload57 d57 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn58 dload58 d58 0 0 nmos_rvt l=20n nfin=1
Nloadp58 dload58 d58 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn59 dload59 d59 0 0 nmos_rvt l=20n nfin=1
Nloadp59 dload59 d59 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn60 dload60 d60 0 0 nmos_rvt l=20n nfin=1
Nloadp60 dload60 d60 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn61 dload61 d61 0 0 nmos_rvt l=20n nfin=1
Nloadp61 dload61 d61 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn62 dload62 d62 0 0 nmos_rvt l=20n nfin=1
Nloadp62 dload62 d62 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadn63 dload63 d63 0 0 nmos_rvt l=20n nfin=1
Nloadp63 dload63 d63 vdd_d vdd_d pmos_rvt l=20n nfin=1
Nloadwn wload wclk 0 0 nmos_rvt l=20n nfin=1
Nloadwp wload wclk vdd_d vdd_d pmos_rvt l=20n nfin=1

* wire loads
cwclk4 clk4 0 {0.15f*wire_scale}
cwclk6 clk6 0 {0.15f*wire_scale}
cwclk12 clk12 0 {0.15f*wire_scale}
cwclk14 clk14 0 {0.15f*wire_scale}
cws0 s0 0 {0.15f*wire_scale}
cws1 s1 0 {0.15f*wire_scale}
cws2 s2 0 {0.15f*wire_scale}
cws3 s3 0 {0.15f*wire_scale}
cws4 s4 0 {0.15f*wire_scale}
cws5 s5 0 {0.15f*wire_scale}
cws6 s6 0 {0.15f*wire_scale}
cws7 s7 0 {0.15f*wire_scale}
cws8 s8 0 {0.15f*wire_scale}
cws9 s9 0 {0.15f*wire_scale}
cws10 s10 0 {0.15f*wire_scale}
cws11 s11 0 {0.15f*wire_scale}
cws12 s12 0 {0.15f*wire_scale}
cws13 s13 0 {0.15f*wire_scale}
cws14 s14 0 {0.15f*wire_scale}
cws15 s15 0 {0.15f*wire_scale}
cwsel0 sel0 0 {0.15f*wire_scale}
cwsel1 sel1 0 {0.15f*wire_scale}
cwsel2 sel2 0 {0.15f*wire_scale}
cwsel3 sel3 0 {0.15f*wire_scale}
cwwclk wclk 0 {0.15f*wire_scale}
cwd0 d0 0 {0.15f*wire_scale}
cwd1 d1 0 {0.15f*wire_scale}
cwd2 d2 0 {0.15f*wire_scale}
cwd3 d3 0 {0.15f*wire_scale}
cwd4 d4 0 {0.15f*wire_scale}
cwd5 d5 0 {0.15f*wire_scale}
cwd6 d6 0 {0.15f*wire_scale}
cwd7 d7 0 {0.15f*wire_scale}
cwd8 d8 0 {0.15f*wire_scale}
cwd9 d9 0 {0.15f*wire_scale}
cwd10 d10 0 {0.15f*wire_scale}
cwd11 d11 0 {0.15f*wire_scale}
cwd12 d12 0 {0.15f*wire_scale}
cwd13 d13 0 {0.15f*wire_scale}
cwd14 d14 0 {0.15f*wire_scale}
cwd15 d15 0 {0.15f*wire_scale}
cwd16 d16 0 {0.15f*wire_scale}
cwd17 d17 0 {0.15f*wire_scale}
cwd18 d18 0 {0.15f*wire_scale}
cwd19 d19 0 {0.15f*wire_scale}
cwd20 d20 0 {0.15f*wire_scale}
cwd21 d21 0 {0.15f*wire_scale}
cwd22 d22 0 {0.15f*wire_scale}
cwd23 d23 0 {0.15f*wire_scale}
cwd24 d24 0 {0.15f*wire_scale}
cwd25 d25 0 {0.15f*wire_scale}
cwd26 d26 0 {0.15f*wire_scale}
cwd27 d27 0 {0.15f*wire_scale}
cwd28 d28 0 {0.15f*wire_scale}
cwd29 d29 0 {0.15f*wire_scale}
cwd30 d30 0 {0.15f*wire_scale}
cwd31 d31 0 {0.15f*wire_scale}
cwd32 d32 0 {0.15f*wire_scale}
cwd33 d33 0 {0.15f*wire_scale}
cwd34 d34 0 {0.15f*wire_scale}
cwd35 d35 0 {0.15f*wire_scale}
cwd36 d36 0 {0.15f*wire_scale}
cwd37 d37 0 {0.15f*wire_scale}
cwd38 d38 0 {0.15f*wire_scale}
cwd39 d39 0 {0.15f*wire_scale}
cwd40 d40 0 {0.15f*wire_scale}
cwd41 d41 0 {0.15f*wire_scale}
cwd42 d42 0 {0.15f*wire_scale}
cwd43 d43 0 {0.15f*wire_scale}
cwd44 d44 0 {0.15f*wire_scale}
cwd45 d45 0 {0.15f*wire_scale}
cwd46 d46 0 {0.15f*wire_scale}
cwd47 d47 0 {0.15f*wire_scale}
cwd48 d48 0 {0.15f*wire_scale}
cwd49 d49 0 {0.15f*wire_scale}
cwd50 d50 0 {0.15f*wire_scale}
cwd51 d51 0 {0.15f*wire_scale}
cwd52 d52 0 {0.15f*wire_scale}
cwd53 d53 0 {0.15f*wire_scale}
cwd54 d54 0 {0.15f*wire_scale}
cwd55 d55 0 {0.15f*wire_scale}
cwd56 d56 0 {0.15f*wire_scale}
cwd57 d57 0 {0.15f*wire_scale}
cwd58 d58 0 {0.15f*wire_scale}
cwd59 d59 0 {0.15f*wire_scale}
cwd60 d60 0 {0.15f*wire_scale}
cwd61 d61 0 {0.15f*wire_scale}
cwd62 d62 0 {0.15f*wire_scale}
cwd63 d63 0 {0.15f*wire_scale}
cwdload0 dload0 0 {0.15f*wire_scale}
cwdload1 dload1 0 {0.15f*wire_scale}
cwdload2 dload2 0 {0.15f*wire_scale}
cwdload3 dload3 0 {0.15f*wire_scale}
cwdload4 dload4 0 {0.15f*wire_scale}
cwdload5 dload5 0 {0.15f*wire_scale}
cwdload6 dload6 0 {0.15f*wire_scale}
cwdload7 dload7 0 {0.15f*wire_scale}
cwdload8 dload8 0 {0.15f*wire_scale}
cwdload9 dload9 0 {0.15f*wire_scale}
cwdload10 dload10 0 {0.15f*wire_scale}
cwdload11 dload11 0 {0.15f*wire_scale}
cwdload12 dload12 0 {0.15f*wire_scale}
cwdload13 dload13 0 {0.15f*wire_scale}
cwdload14 dload14 0 {0.15f*wire_scale}
cwdload15 dload15 0 {0.15f*wire_scale}
cwdload16 dload16 0 {0.15f*wire_scale}
cwdload17 dload17 0 {0.15f*wire_scale}
cwdload18 dload18 0 {0.15f*wire_scale}
cwdload19 dload19 0 {0.15f*wire_scale}
cwdload20 dload20 0 {0.15f*wire_scale}
cwdload21 dload21 0 {0.15f*wire_scale}
cwdload22 dload22 0 {0.15f*wire_scale}
cwdload23 dload23 0 {0.15f*wire_scale}
cwdload24 dload24 0 {0.15f*wire_scale}
cwdload25 dload25 0 {0.15f*wire_scale}
cwdload26 dload26 0 {0.15f*wire_scale}
cwdload27 dload27 0 {0.15f*wire_scale}
cwdload28 dload28 0 {0.15f*wire_scale}
cwdload29 dload29 0 {0.15f*wire_scale}
cwdload30 dload30 0 {0.15f*wire_scale}
cwdload31 dload31 0 {0.15f*wire_scale}
cwdload32 dload32 0 {0.15f*wire_scale}
cwdload33 dload33 0 {0.15f*wire_scale}
cwdload34 dload34 0 {0.15f*wire_scale}
cwdload35 dload35 0 {0.15f*wire_scale}
cwdload36 dload36 0 {0.15f*wire_scale}
cwdload37 dload37 0 {0.15f*wire_scale}
cwdload38 dload38 0 {0.15f*wire_scale}
cwdload39 dload39 0 {0.15f*wire_scale}
cwdload40 dload40 0 {0.15f*wire_scale}
cwdload41 dload41 0 {0.15f*wire_scale}
cwdload42 dload42 0 {0.15f*wire_scale}
cwdload43 dload43 0 {0.15f*wire_scale}
cwdload44 dload44 0 {0.15f*wire_scale}
cwdload45 dload45 0 {0.15f*wire_scale}
cwdload46 dload46 0 {0.15f*wire_scale}
cwdload47 dload47 0 {0.15f*wire_scale}
cwdload48 dload48 0 {0.15f*wire_scale}
cwdload49 dload49 0 {0.15f*wire_scale}
cwdload50 dload50 0 {0.15f*wire_scale}
cwdload51 dload51 0 {0.15f*wire_scale}
cwdload52 dload52 0 {0.15f*wire_scale}
cwdload53 dload53 0 {0.15f*wire_scale}
cwdload54 dload54 0 {0.15f*wire_scale}
cwdload55 dload55 0 {0.15f*wire_scale}
cwdload56 dload56 0 {0.15f*wire_scale}
cwdload57 dload57 0 {0.15f*wire_scale}
cwdload58 dload58 0 {0.15f*wire_scale}
cwdload59 dload59 0 {0.15f*wire_scale}
cwdload60 dload60 0 {0.15f*wire_scale}
cwdload61 dload61 0 {0.15f*wire_scale}
cwdload62 dload62 0 {0.15f*wire_scale}
cwdload63 dload63 0 {0.15f*wire_scale}
cwwload wload 0 {0.15f*wire_scale}

* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
.option klu minbreak=1f
.control
run
wrdata words.txt v(wclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
+ v(d12) v(d13) v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25)
+ v(d26) v(d27) v(d28) v(d29) v(d30) v(d31) v(d32) v(d33) v(d34) v(d35) v(d36) v(d37) v(d38) v(d39)
+ v(d40) v(d41) v(d42) v(d43) v(d44) v(d45) v(d46) v(d47) v(d48) v(d49) v(d50) v(d51) v(d52) v(d53)
+ v(d54) v(d55) v(d56) v(d57) v(d58) v(d59) v(d60) v(d61) v(d62) v(d63)
wrdata gates.txt v(clk12) v(xdeser.gclk0) v(xdeser.gclk1) v(xdeser.gclk2) v(xdeser.gclk3)
wrdata hold.txt v(xdeser.retime14) v(xdeser.retime6) v(s0) v(s8) v(xdeser.r0) v(xdeser.r8)
rusage all
.endc
.end
