* strongarm sampler with sr latch and offset trim
.subckt sampler inp inn clk q qb select_setb0 select_setb1 select_setb2 select_setb3
+ select_setb4 select_resetb0 select_resetb1 select_resetb2 select_resetb3 select_resetb4 vdd_a vss params: dvtp=0 dvtn=0

* strongarm
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; keeps the pair sources near vss during integration
Ninp intp inp tail vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dvtp} ; slvt for overdrive at the ctle output common mode of 0.51 to 0.53 V
Ninn intn inn tail vss nmos_slvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 delvtrand={dvtn} ; as ninp
Nlatchp setb resetb intp vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; half the input pair, so the input sets the decision
Nlatchn resetb setb intn vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; as nlatchp
Nloadp setb resetb vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; equal to the nmos pair for a balanced regeneration
Nloadn resetb setb vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; as nloadp

* precharge
Nprep setb clk vdd_a vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; restores setb and its whole trim bank within the half period at 2.75 GHz
Npren resetb clk vdd_a vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; as nprep
Nprip intp clk vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, the node holds only the pair and latch diffusions
Nprin intn clk vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nprip

* the trim sits on the outputs. On intp and intn it moved the offset by under 10 mV and
* changed sign above 2 fF, because those nodes fall by a threshold within a few ps.
Xtrim setb resetb select_setb0 select_setb1 select_setb2 select_setb3 select_setb4 select_resetb0
+ select_resetb1 select_resetb2 select_resetb3 select_resetb4 vdd_a vss trim_dac

* nand sr latch
* the strongarm outputs drive the foot of each stack, so that their load does not
* depend on the held state; with them on top the latch gave 16 mV of hysteresis
Nsetp q setb vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, a single flip-flop input follows
Nsetq q qb vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, as nsetp
Nsetn q qb sets vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; minimum, as nsetp
Nsetm sets setb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; minimum, a light load on setb
Nresetp qb resetb vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nsetp
Nresetq qb q vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nsetq
Nresetn qb q resets vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08 ; as nsetn
Nresetm resets resetb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08 ; as nsetm

* wire loads
Cwtail tail vss {0.15f*wire_scale}
Cwintp intp vss {0.15f*wire_scale}
Cwintn intn vss {0.15f*wire_scale}
Cwsetb setb vss {0.15f*wire_scale}
Cwresetb resetb vss {0.15f*wire_scale}
Cwsets sets vss {0.15f*wire_scale}
Cwresets resets vss {0.15f*wire_scale}
.ends sampler
