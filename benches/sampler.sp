* sampler offsets and decision times, sixteen samplers on stepped differential inputs with their own trims and mismatch
.include header.spice
.include cells.spice
.include mismatch.spice
.include stimulus.spice
.include trims.spice

.param rsource=200 rclock=100

Vdda vdd_a 0 {vdd}

* clocks through a phase buffer's impedance
Vclock0 clocks0 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock0 clocks0 clock0 {rclock}
Cclock0 clock0 0 {2f*wire_scale}
Vclock1 clocks1 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock1 clocks1 clock1 {rclock}
Cclock1 clock1 0 {2f*wire_scale}
Vclock2 clocks2 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock2 clocks2 clock2 {rclock}
Cclock2 clock2 0 {2f*wire_scale}
Vclock3 clocks3 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock3 clocks3 clock3 {rclock}
Cclock3 clock3 0 {2f*wire_scale}
Vclock4 clocks4 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock4 clocks4 clock4 {rclock}
Cclock4 clock4 0 {2f*wire_scale}
Vclock5 clocks5 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock5 clocks5 clock5 {rclock}
Cclock5 clock5 0 {2f*wire_scale}
Vclock6 clocks6 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock6 clocks6 clock6 {rclock}
Cclock6 clock6 0 {2f*wire_scale}
Vclock7 clocks7 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock7 clocks7 clock7 {rclock}
Cclock7 clock7 0 {2f*wire_scale}
Vclock8 clocks8 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock8 clocks8 clock8 {rclock}
Cclock8 clock8 0 {2f*wire_scale}
Vclock9 clocks9 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock9 clocks9 clock9 {rclock}
Cclock9 clock9 0 {2f*wire_scale}
Vclock10 clocks10 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock10 clocks10 clock10 {rclock}
Cclock10 clock10 0 {2f*wire_scale}
Vclock11 clocks11 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock11 clocks11 clock11 {rclock}
Cclock11 clock11 0 {2f*wire_scale}
Vclock12 clocks12 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock12 clocks12 clock12 {rclock}
Cclock12 clock12 0 {2f*wire_scale}
Vclock13 clocks13 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock13 clocks13 clock13 {rclock}
Cclock13 clock13 0 {2f*wire_scale}
Vclock14 clocks14 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock14 clocks14 clock14 {rclock}
Cclock14 clock14 0 {2f*wire_scale}
Vclock15 clocks15 0 pulse(0 {vdd} {period/2-10p} 20p 20p {period/2-20p} {period})
Rclock15 clocks15 clock15 {rclock}
Cclock15 clock15 0 {2f*wire_scale}

* inputs through the ctle's output resistance
Rinp0 sourcep0 inp0 {rsource}
Rinn0 sourcen0 inn0 {rsource}
Cinp0 inp0 0 {2f*wire_scale}
Cinn0 inn0 0 {2f*wire_scale}
Rinp1 sourcep1 inp1 {rsource}
Rinn1 sourcen1 inn1 {rsource}
Cinp1 inp1 0 {2f*wire_scale}
Cinn1 inn1 0 {2f*wire_scale}
Rinp2 sourcep2 inp2 {rsource}
Rinn2 sourcen2 inn2 {rsource}
Cinp2 inp2 0 {2f*wire_scale}
Cinn2 inn2 0 {2f*wire_scale}
Rinp3 sourcep3 inp3 {rsource}
Rinn3 sourcen3 inn3 {rsource}
Cinp3 inp3 0 {2f*wire_scale}
Cinn3 inn3 0 {2f*wire_scale}
Rinp4 sourcep4 inp4 {rsource}
Rinn4 sourcen4 inn4 {rsource}
Cinp4 inp4 0 {2f*wire_scale}
Cinn4 inn4 0 {2f*wire_scale}
Rinp5 sourcep5 inp5 {rsource}
Rinn5 sourcen5 inn5 {rsource}
Cinp5 inp5 0 {2f*wire_scale}
Cinn5 inn5 0 {2f*wire_scale}
Rinp6 sourcep6 inp6 {rsource}
Rinn6 sourcen6 inn6 {rsource}
Cinp6 inp6 0 {2f*wire_scale}
Cinn6 inn6 0 {2f*wire_scale}
Rinp7 sourcep7 inp7 {rsource}
Rinn7 sourcen7 inn7 {rsource}
Cinp7 inp7 0 {2f*wire_scale}
Cinn7 inn7 0 {2f*wire_scale}
Rinp8 sourcep8 inp8 {rsource}
Rinn8 sourcen8 inn8 {rsource}
Cinp8 inp8 0 {2f*wire_scale}
Cinn8 inn8 0 {2f*wire_scale}
Rinp9 sourcep9 inp9 {rsource}
Rinn9 sourcen9 inn9 {rsource}
Cinp9 inp9 0 {2f*wire_scale}
Cinn9 inn9 0 {2f*wire_scale}
Rinp10 sourcep10 inp10 {rsource}
Rinn10 sourcen10 inn10 {rsource}
Cinp10 inp10 0 {2f*wire_scale}
Cinn10 inn10 0 {2f*wire_scale}
Rinp11 sourcep11 inp11 {rsource}
Rinn11 sourcen11 inn11 {rsource}
Cinp11 inp11 0 {2f*wire_scale}
Cinn11 inn11 0 {2f*wire_scale}
Rinp12 sourcep12 inp12 {rsource}
Rinn12 sourcen12 inn12 {rsource}
Cinp12 inp12 0 {2f*wire_scale}
Cinn12 inn12 0 {2f*wire_scale}
Rinp13 sourcep13 inp13 {rsource}
Rinn13 sourcen13 inn13 {rsource}
Cinp13 inp13 0 {2f*wire_scale}
Cinn13 inn13 0 {2f*wire_scale}
Rinp14 sourcep14 inp14 {rsource}
Rinn14 sourcen14 inn14 {rsource}
Cinp14 inp14 0 {2f*wire_scale}
Cinn14 inn14 0 {2f*wire_scale}
Rinp15 sourcep15 inp15 {rsource}
Rinn15 sourcen15 inn15 {rsource}
Cinp15 inp15 0 {2f*wire_scale}
Cinn15 inn15 0 {2f*wire_scale}

* samplers
X0 inp0 inn0 clock0 q0 qb0 select0_setb0 select0_setb1 select0_setb2 select0_setb3 select0_setb4
+ select0_resetb0 select0_resetb1 select0_resetb2 select0_resetb3 select0_resetb4 vdd_a 0 sampler dvtp={dvtp0} dvtn={dvtn0}
X1 inp1 inn1 clock1 q1 qb1 select1_setb0 select1_setb1 select1_setb2 select1_setb3 select1_setb4
+ select1_resetb0 select1_resetb1 select1_resetb2 select1_resetb3 select1_resetb4 vdd_a 0 sampler dvtp={dvtp1} dvtn={dvtn1}
X2 inp2 inn2 clock2 q2 qb2 select2_setb0 select2_setb1 select2_setb2 select2_setb3 select2_setb4
+ select2_resetb0 select2_resetb1 select2_resetb2 select2_resetb3 select2_resetb4 vdd_a 0 sampler dvtp={dvtp2} dvtn={dvtn2}
X3 inp3 inn3 clock3 q3 qb3 select3_setb0 select3_setb1 select3_setb2 select3_setb3 select3_setb4
+ select3_resetb0 select3_resetb1 select3_resetb2 select3_resetb3 select3_resetb4 vdd_a 0 sampler dvtp={dvtp3} dvtn={dvtn3}
X4 inp4 inn4 clock4 q4 qb4 select4_setb0 select4_setb1 select4_setb2 select4_setb3 select4_setb4
+ select4_resetb0 select4_resetb1 select4_resetb2 select4_resetb3 select4_resetb4 vdd_a 0 sampler dvtp={dvtp4} dvtn={dvtn4}
X5 inp5 inn5 clock5 q5 qb5 select5_setb0 select5_setb1 select5_setb2 select5_setb3 select5_setb4
+ select5_resetb0 select5_resetb1 select5_resetb2 select5_resetb3 select5_resetb4 vdd_a 0 sampler dvtp={dvtp5} dvtn={dvtn5}
X6 inp6 inn6 clock6 q6 qb6 select6_setb0 select6_setb1 select6_setb2 select6_setb3 select6_setb4
+ select6_resetb0 select6_resetb1 select6_resetb2 select6_resetb3 select6_resetb4 vdd_a 0 sampler dvtp={dvtp6} dvtn={dvtn6}
X7 inp7 inn7 clock7 q7 qb7 select7_setb0 select7_setb1 select7_setb2 select7_setb3 select7_setb4
+ select7_resetb0 select7_resetb1 select7_resetb2 select7_resetb3 select7_resetb4 vdd_a 0 sampler dvtp={dvtp7} dvtn={dvtn7}
X8 inp8 inn8 clock8 q8 qb8 select8_setb0 select8_setb1 select8_setb2 select8_setb3 select8_setb4
+ select8_resetb0 select8_resetb1 select8_resetb2 select8_resetb3 select8_resetb4 vdd_a 0 sampler dvtp={dvtp8} dvtn={dvtn8}
X9 inp9 inn9 clock9 q9 qb9 select9_setb0 select9_setb1 select9_setb2 select9_setb3 select9_setb4
+ select9_resetb0 select9_resetb1 select9_resetb2 select9_resetb3 select9_resetb4 vdd_a 0 sampler dvtp={dvtp9} dvtn={dvtn9}
X10 inp10 inn10 clock10 q10 qb10 select10_setb0 select10_setb1 select10_setb2 select10_setb3 select10_setb4
+ select10_resetb0 select10_resetb1 select10_resetb2 select10_resetb3 select10_resetb4 vdd_a 0 sampler dvtp={dvtp10} dvtn={dvtn10}
X11 inp11 inn11 clock11 q11 qb11 select11_setb0 select11_setb1 select11_setb2 select11_setb3 select11_setb4
+ select11_resetb0 select11_resetb1 select11_resetb2 select11_resetb3 select11_resetb4 vdd_a 0 sampler dvtp={dvtp11} dvtn={dvtn11}
X12 inp12 inn12 clock12 q12 qb12 select12_setb0 select12_setb1 select12_setb2 select12_setb3 select12_setb4
+ select12_resetb0 select12_resetb1 select12_resetb2 select12_resetb3 select12_resetb4 vdd_a 0 sampler dvtp={dvtp12} dvtn={dvtn12}
X13 inp13 inn13 clock13 q13 qb13 select13_setb0 select13_setb1 select13_setb2 select13_setb3 select13_setb4
+ select13_resetb0 select13_resetb1 select13_resetb2 select13_resetb3 select13_resetb4 vdd_a 0 sampler dvtp={dvtp13} dvtn={dvtn13}
X14 inp14 inn14 clock14 q14 qb14 select14_setb0 select14_setb1 select14_setb2 select14_setb3 select14_setb4
+ select14_resetb0 select14_resetb1 select14_resetb2 select14_resetb3 select14_resetb4 vdd_a 0 sampler dvtp={dvtp14} dvtn={dvtn14}
X15 inp15 inn15 clock15 q15 qb15 select15_setb0 select15_setb1 select15_setb2 select15_setb3 select15_setb4
+ select15_resetb0 select15_resetb1 select15_resetb2 select15_resetb3 select15_resetb4 vdd_a 0 sampler dvtp={dvtp15} dvtn={dvtn15}

* retime flop input on q and the lane's copy of its pass gate on qb
* the retime clock is open at some samplers' decisions and closed at others, so even samplers
* hold the pass gate on q open, with the master inverter behind it, and odd ones closed. The
* copy on qb is always closed, as in the lane. A closed pass gate is drawn with its far side on
* its own gate rail, because a floating far side stopped the operating point at ss -40 C.
Npassqn0 masterq0 vdd_a q0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp0 masterq0 0 q0 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn0 masterq0b masterq0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp0 masterq0b masterq0 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn0 qb0 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp0 qb0 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn1 q1 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp1 q1 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn1 qb1 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp1 qb1 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn2 masterq2 vdd_a q2 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp2 masterq2 0 q2 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn2 masterq2b masterq2 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp2 masterq2b masterq2 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn2 qb2 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp2 qb2 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn3 q3 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp3 q3 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn3 qb3 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp3 qb3 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn4 masterq4 vdd_a q4 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp4 masterq4 0 q4 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn4 masterq4b masterq4 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp4 masterq4b masterq4 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn4 qb4 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp4 qb4 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn5 q5 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp5 q5 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn5 qb5 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp5 qb5 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn6 masterq6 vdd_a q6 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp6 masterq6 0 q6 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn6 masterq6b masterq6 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp6 masterq6b masterq6 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn6 qb6 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp6 qb6 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn7 q7 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp7 q7 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn7 qb7 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp7 qb7 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn8 masterq8 vdd_a q8 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp8 masterq8 0 q8 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn8 masterq8b masterq8 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp8 masterq8b masterq8 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn8 qb8 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp8 qb8 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn9 q9 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp9 q9 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn9 qb9 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp9 qb9 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn10 masterq10 vdd_a q10 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp10 masterq10 0 q10 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn10 masterq10b masterq10 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp10 masterq10b masterq10 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn10 qb10 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp10 qb10 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn11 q11 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp11 q11 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn11 qb11 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp11 qb11 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn12 masterq12 vdd_a q12 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp12 masterq12 0 q12 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn12 masterq12b masterq12 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp12 masterq12b masterq12 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn12 qb12 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp12 qb12 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn13 q13 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp13 q13 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn13 qb13 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp13 qb13 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn14 masterq14 vdd_a q14 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp14 masterq14 0 q14 vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqn14 masterq14b masterq14 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninvqp14 masterq14b masterq14 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn14 qb14 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp14 qb14 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn15 q15 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp15 q15 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn15 qb15 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp15 qb15 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* wire loads
Cwq0 q0 0 {0.15f*wire_scale}
Cwmasterq0 masterq0 0 {0.15f*wire_scale}
Cwmasterbq0 masterq0b 0 {0.15f*wire_scale}
Cwqb0 qb0 0 {0.15f*wire_scale}
Cwq1 q1 0 {0.15f*wire_scale}
Cwqb1 qb1 0 {0.15f*wire_scale}
Cwq2 q2 0 {0.15f*wire_scale}
Cwmasterq2 masterq2 0 {0.15f*wire_scale}
Cwmasterbq2 masterq2b 0 {0.15f*wire_scale}
Cwqb2 qb2 0 {0.15f*wire_scale}
Cwq3 q3 0 {0.15f*wire_scale}
Cwqb3 qb3 0 {0.15f*wire_scale}
Cwq4 q4 0 {0.15f*wire_scale}
Cwmasterq4 masterq4 0 {0.15f*wire_scale}
Cwmasterbq4 masterq4b 0 {0.15f*wire_scale}
Cwqb4 qb4 0 {0.15f*wire_scale}
Cwq5 q5 0 {0.15f*wire_scale}
Cwqb5 qb5 0 {0.15f*wire_scale}
Cwq6 q6 0 {0.15f*wire_scale}
Cwmasterq6 masterq6 0 {0.15f*wire_scale}
Cwmasterbq6 masterq6b 0 {0.15f*wire_scale}
Cwqb6 qb6 0 {0.15f*wire_scale}
Cwq7 q7 0 {0.15f*wire_scale}
Cwqb7 qb7 0 {0.15f*wire_scale}
Cwq8 q8 0 {0.15f*wire_scale}
Cwmasterq8 masterq8 0 {0.15f*wire_scale}
Cwmasterbq8 masterq8b 0 {0.15f*wire_scale}
Cwqb8 qb8 0 {0.15f*wire_scale}
Cwq9 q9 0 {0.15f*wire_scale}
Cwqb9 qb9 0 {0.15f*wire_scale}
Cwq10 q10 0 {0.15f*wire_scale}
Cwmasterq10 masterq10 0 {0.15f*wire_scale}
Cwmasterbq10 masterq10b 0 {0.15f*wire_scale}
Cwqb10 qb10 0 {0.15f*wire_scale}
Cwq11 q11 0 {0.15f*wire_scale}
Cwqb11 qb11 0 {0.15f*wire_scale}
Cwq12 q12 0 {0.15f*wire_scale}
Cwmasterq12 masterq12 0 {0.15f*wire_scale}
Cwmasterbq12 masterq12b 0 {0.15f*wire_scale}
Cwqb12 qb12 0 {0.15f*wire_scale}
Cwq13 q13 0 {0.15f*wire_scale}
Cwqb13 qb13 0 {0.15f*wire_scale}
Cwq14 q14 0 {0.15f*wire_scale}
Cwmasterq14 masterq14 0 {0.15f*wire_scale}
Cwmasterbq14 masterq14b 0 {0.15f*wire_scale}
Cwqb14 qb14 0 {0.15f*wire_scale}
Cwq15 q15 0 {0.15f*wire_scale}
Cwqb15 qb15 0 {0.15f*wire_scale}

* the latches start held, because from their metastable point they regenerate at t=0
* and at ff -40 C the first step collapsed
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd}
+ v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd}
+ v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd}
+ v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd}
* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
.options method=gear maxord=2 klu minbreak=1f
.tran 10p {stop} 0 {max_step}

.control
run
wrdata clocks.txt v(clock0) v(clock1) v(clock2) v(clock3) v(clock4) v(clock5) v(clock6) v(clock7) v(clock8) v(clock9) v(clock10) v(clock11) v(clock12) v(clock13) v(clock14) v(clock15)
wrdata decisions.txt v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
rusage all
.endc
.end
