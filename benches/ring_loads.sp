* ring with its loads: rx_ring, the 16 phase buffers, the samplers on their clock pins and the wire loads
* included by the ring bench and the ring jitter deck after header, cells and case

* supplies
vring vdd_ring 0 {vdd}
vbuffers vdd_a 0 {vdd}

* codes and start through a source resistance
rband0 bandsource0 band0 {200*res_scale}
rband1 bandsource1 band1 {200*res_scale}
rband2 bandsource2 band2 {200*res_scale}
rfine0 finesource0 fine0 {200*res_scale}
rfine1 finesource1 fine1 {200*res_scale}
rfine2 finesource2 fine2 {200*res_scale}
rfine3 finesource3 fine3 {200*res_scale}
rfine4 finesource4 fine4 {200*res_scale}
rfine5 finesource5 fine5 {200*res_scale}
rfine6 finesource6 fine6 {200*res_scale}
rstart startsource start {200*res_scale}
vsampen sampensource 0 {vdd}
rsampen sampensource samp_en {200*res_scale}

* ring
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 band0 band1 band2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 start vdd_ring 0 rx_ring

* phase buffers
xbuffer0 ph0 clk0 tap0 samp_en vdd_a 0 phase_buffer
xbuffer1 ph1 clk1 tap1 samp_en vdd_a 0 phase_buffer
xbuffer2 ph2 clk2 tap2 samp_en vdd_a 0 phase_buffer
xbuffer3 ph3 clk3 tap3 samp_en vdd_a 0 phase_buffer
xbuffer4 ph4 clk4 tap4 samp_en vdd_a 0 phase_buffer
xbuffer5 ph5 clk5 tap5 samp_en vdd_a 0 phase_buffer
xbuffer6 ph6 clk6 tap6 samp_en vdd_a 0 phase_buffer
xbuffer7 ph7 clk7 tap7 samp_en vdd_a 0 phase_buffer
xbuffer8 ph8 clk8 tap8 samp_en vdd_a 0 phase_buffer
xbuffer9 ph9 clk9 tap9 samp_en vdd_a 0 phase_buffer
xbuffer10 ph10 clk10 tap10 samp_en vdd_a 0 phase_buffer
xbuffer11 ph11 clk11 tap11 samp_en vdd_a 0 phase_buffer
xbuffer12 ph12 clk12 tap12 samp_en vdd_a 0 phase_buffer
xbuffer13 ph13 clk13 tap13 samp_en vdd_a 0 phase_buffer
xbuffer14 ph14 clk14 tap14 samp_en vdd_a 0 phase_buffer
xbuffer15 ph15 clk15 tap15 samp_en vdd_a 0 phase_buffer

* samplers
* the code sweep leaves them out, because the buffer isolates them from the ring; the
* spacing run puts them in and checks its period against the sweep
.if (samplers == 1)
vinp inputsourcep 0 0.51
vinn inputsourcen 0 0.49
rinp inputsourcep inp {100*res_scale}
rinn inputsourcen inn {100*res_scale}
cwinp inp 0 {2f*wire_scale}
cwinn inn 0 {2f*wire_scale}
xsampler0 inp inn clk0 q0 qb0 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler1 inp inn clk1 q1 qb1 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler2 inp inn clk2 q2 qb2 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler3 inp inn clk3 q3 qb3 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler4 inp inn clk4 q4 qb4 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler5 inp inn clk5 q5 qb5 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler6 inp inn clk6 q6 qb6 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler7 inp inn clk7 q7 qb7 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler8 inp inn clk8 q8 qb8 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler9 inp inn clk9 q9 qb9 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler10 inp inn clk10 q10 qb10 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler11 inp inn clk11 q11 qb11 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler12 inp inn clk12 q12 qb12 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler13 inp inn clk13 q13 qb13 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler14 inp inn clk14 q14 qb14 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xsampler15 inp inn clk15 q15 qb15 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
cwq0 q0 0 {0.15f*wire_scale}
cwqb0 qb0 0 {0.15f*wire_scale}
cwq1 q1 0 {0.15f*wire_scale}
cwqb1 qb1 0 {0.15f*wire_scale}
cwq2 q2 0 {0.15f*wire_scale}
cwqb2 qb2 0 {0.15f*wire_scale}
cwq3 q3 0 {0.15f*wire_scale}
cwqb3 qb3 0 {0.15f*wire_scale}
cwq4 q4 0 {0.15f*wire_scale}
cwqb4 qb4 0 {0.15f*wire_scale}
cwq5 q5 0 {0.15f*wire_scale}
cwqb5 qb5 0 {0.15f*wire_scale}
cwq6 q6 0 {0.15f*wire_scale}
cwqb6 qb6 0 {0.15f*wire_scale}
cwq7 q7 0 {0.15f*wire_scale}
cwqb7 qb7 0 {0.15f*wire_scale}
cwq8 q8 0 {0.15f*wire_scale}
cwqb8 qb8 0 {0.15f*wire_scale}
cwq9 q9 0 {0.15f*wire_scale}
cwqb9 qb9 0 {0.15f*wire_scale}
cwq10 q10 0 {0.15f*wire_scale}
cwqb10 qb10 0 {0.15f*wire_scale}
cwq11 q11 0 {0.15f*wire_scale}
cwqb11 qb11 0 {0.15f*wire_scale}
cwq12 q12 0 {0.15f*wire_scale}
cwqb12 qb12 0 {0.15f*wire_scale}
cwq13 q13 0 {0.15f*wire_scale}
cwqb13 qb13 0 {0.15f*wire_scale}
cwq14 q14 0 {0.15f*wire_scale}
cwqb14 qb14 0 {0.15f*wire_scale}
cwq15 q15 0 {0.15f*wire_scale}
cwqb15 qb15 0 {0.15f*wire_scale}
* retime flop pass gates on q and their copies on qb, held closed as in the lane, far sides on their gate rails
Npassqn0 q0 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp0 q0 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn0 qb0 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp0 qb0 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn1 q1 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp1 q1 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn1 qb1 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp1 qb1 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn2 q2 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp2 q2 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn2 qb2 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp2 qb2 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn3 q3 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp3 q3 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn3 qb3 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp3 qb3 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn4 q4 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp4 q4 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn4 qb4 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp4 qb4 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn5 q5 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp5 q5 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn5 qb5 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp5 qb5 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn6 q6 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp6 q6 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn6 qb6 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp6 qb6 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn7 q7 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp7 q7 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn7 qb7 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp7 qb7 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn8 q8 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp8 q8 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn8 qb8 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp8 qb8 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn9 q9 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp9 q9 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn9 qb9 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp9 qb9 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn10 q10 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp10 q10 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn10 qb10 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp10 qb10 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn11 q11 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp11 q11 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn11 qb11 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp11 qb11 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn12 q12 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp12 q12 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn12 qb12 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp12 qb12 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn13 q13 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp13 q13 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn13 qb13 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp13 qb13 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn14 q14 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp14 q14 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn14 qb14 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp14 qb14 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqn15 q15 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqp15 q15 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbn15 qb15 0 0 0 nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npassqbp15 qb15 vdd_a vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
.endif

* wire loads
* the code lines run past all eight stages and samp_en past all 16 buffers
cwband0 band0 0 {2f*wire_scale}
cwband1 band1 0 {2f*wire_scale}
cwband2 band2 0 {2f*wire_scale}
cwfine0 fine0 0 {2f*wire_scale}
cwfine1 fine1 0 {2f*wire_scale}
cwfine2 fine2 0 {2f*wire_scale}
cwfine3 fine3 0 {2f*wire_scale}
cwfine4 fine4 0 {2f*wire_scale}
cwfine5 fine5 0 {2f*wire_scale}
cwfine6 fine6 0 {2f*wire_scale}
cwstart start 0 {2f*wire_scale}
cwsampen samp_en 0 {2f*wire_scale}
cwph0 ph0 0 {0.15f*wire_scale}
cwph1 ph1 0 {0.15f*wire_scale}
cwph2 ph2 0 {0.15f*wire_scale}
cwph3 ph3 0 {0.15f*wire_scale}
cwph4 ph4 0 {0.15f*wire_scale}
cwph5 ph5 0 {0.15f*wire_scale}
cwph6 ph6 0 {0.15f*wire_scale}
cwph7 ph7 0 {0.15f*wire_scale}
cwph8 ph8 0 {0.15f*wire_scale}
cwph9 ph9 0 {0.15f*wire_scale}
cwph10 ph10 0 {0.15f*wire_scale}
cwph11 ph11 0 {0.15f*wire_scale}
cwph12 ph12 0 {0.15f*wire_scale}
cwph13 ph13 0 {0.15f*wire_scale}
cwph14 ph14 0 {0.15f*wire_scale}
cwph15 ph15 0 {0.15f*wire_scale}
cwclk0 clk0 0 {2f*wire_scale}
cwclk1 clk1 0 {2f*wire_scale}
cwclk2 clk2 0 {2f*wire_scale}
cwclk3 clk3 0 {2f*wire_scale}
cwclk4 clk4 0 {2f*wire_scale}
cwclk5 clk5 0 {2f*wire_scale}
cwclk6 clk6 0 {2f*wire_scale}
cwclk7 clk7 0 {2f*wire_scale}
cwclk8 clk8 0 {2f*wire_scale}
cwclk9 clk9 0 {2f*wire_scale}
cwclk10 clk10 0 {2f*wire_scale}
cwclk11 clk11 0 {2f*wire_scale}
cwclk12 clk12 0 {2f*wire_scale}
cwclk13 clk13 0 {2f*wire_scale}
cwclk14 clk14 0 {2f*wire_scale}
cwclk15 clk15 0 {2f*wire_scale}
cwtap0 tap0 0 {0.15f*wire_scale}
cwtap1 tap1 0 {0.15f*wire_scale}
cwtap2 tap2 0 {0.15f*wire_scale}
cwtap3 tap3 0 {0.15f*wire_scale}
cwtap4 tap4 0 {0.15f*wire_scale}
cwtap5 tap5 0 {0.15f*wire_scale}
cwtap6 tap6 0 {0.15f*wire_scale}
cwtap7 tap7 0 {0.15f*wire_scale}
cwtap8 tap8 0 {0.15f*wire_scale}
cwtap9 tap9 0 {0.15f*wire_scale}
cwtap10 tap10 0 {0.15f*wire_scale}
cwtap11 tap11 0 {0.15f*wire_scale}
cwtap12 tap12 0 {0.15f*wire_scale}
cwtap13 tap13 0 {0.15f*wire_scale}
cwtap14 tap14 0 {0.15f*wire_scale}
cwtap15 tap15 0 {0.15f*wire_scale}

