* word clock divider and bank selects
.subckt word_divider clk12 clk4 wclk sel0 sel1 sel2 sel3 vdd_d vss

* clock buffers
Ncount12bn count12b clk12 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one fin keeps the load on phase 12 small
Ncount12bp count12b clk12 vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Ncount12n count12 count12b vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; clk of two flops
Ncount12p count12 count12b vdd_d vdd_d pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the nmos
Nword4bn word4b clk4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one flop on phase 4
Nword4bp word4b clk4 vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Nword4n word4 word4b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one flop
Nword4p word4 word4b vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos

* johnson counter on phase 12
xcountx yn count12 count12b x vdd_d vss retime_flop
xcounty x count12 count12b y vdd_d vss retime_flop
Ninvxn xn x vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; two nor inputs and the word flop
Ninvxp xn x vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos
Ninvyn yn y vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; two nor inputs and the counter flop
Ninvyp yn y vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the nmos

* one-hot bank selects
* (x, y) counts 00, 10, 11, 01, so sel0 to sel3 rise in turn and x falls on the edge that loads
* bank 3. wclk is x inverted on phase 4 and rises half a ring cycle after the newest bank loads
Nsel0pa sel0pa x vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; sel drives one latch input, speed is not needed
Nsel0pb sel0 yn sel0pa vdd_d pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; as above
Nsel0na sel0 x vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nsel0nb sel0 yn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nsel1pa sel1pa x vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; as sel0
Nsel1pb sel1 y sel1pa vdd_d pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; as sel0
Nsel1na sel1 x vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0
Nsel1nb sel1 y vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0
Nsel2pa sel2pa xn vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; as sel0
Nsel2pb sel2 y sel2pa vdd_d pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; as sel0
Nsel2na sel2 xn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0
Nsel2nb sel2 y vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0
Nsel3pa sel3pa xn vdd_d vdd_d pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; as sel0
Nsel3pb sel3 yn sel3pa vdd_d pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; as sel0
Nsel3na sel3 xn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0
Nsel3nb sel3 yn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as sel0

* word clock
xword xn word4 word4b wclk vdd_d vss retime_flop

* wire loads
Cwcount12b count12b vss {0.15f*wire_scale}
Cwcount12 count12 vss {0.15f*wire_scale}
Cwword4b word4b vss {0.15f*wire_scale}
Cwword4 word4 vss {0.15f*wire_scale}
Cwxn xn vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwyn yn vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwsel0pa sel0pa vss {0.15f*wire_scale}
Cwsel1pa sel1pa vss {0.15f*wire_scale}
Cwsel2pa sel2pa vss {0.15f*wire_scale}
Cwsel3pa sel3pa vss {0.15f*wire_scale}
.ends word_divider
