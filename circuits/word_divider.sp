* word clock divider and bank selects
.subckt word_divider clk12 clk4 wclk sel0 sel1 sel2 sel3 vdd_d vss

* johnson counter on phase 12
xcountx vss vdd_d clk12 yn xn DFFHQNx1_ASAP7_75t_R
xinvx vss vdd_d xn x INVx1_ASAP7_75t_R
xcounty vss vdd_d clk12 x yn DFFHQNx1_ASAP7_75t_R
xinvy vss vdd_d yn y INVx1_ASAP7_75t_R

* one-hot bank selects
* (x, y) counts 00, 10, 11, 01, so sel0 to sel3 rise in turn and x falls on the edge that loads
* bank 3. wclk is x inverted on phase 4 and rises half a ring cycle after the newest bank loads
xsel0 vss vdd_d x yn sel0 NOR2xp33_ASAP7_75t_R
xsel1 vss vdd_d x y sel1 NOR2xp33_ASAP7_75t_R
xsel2 vss vdd_d xn y sel2 NOR2xp33_ASAP7_75t_R
xsel3 vss vdd_d xn yn sel3 NOR2xp33_ASAP7_75t_R

* word clock
xword vss vdd_d clk4 x wclk DFFHQNx1_ASAP7_75t_R

* wire loads
cwxn xn vss {0.15f*wire_scale}
cwx x vss {0.15f*wire_scale}
cwyn yn vss {0.15f*wire_scale}
cwy y vss {0.15f*wire_scale}
.ends word_divider
