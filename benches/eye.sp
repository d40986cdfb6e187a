* eye at the ctle output, prbs7 through the channel into 16 clocked samplers
.include header.spice
.include cells.spice
.include channel_model.sp

vdda vdd_a 0 {vdd}

* far end and channel
.include stimulus.spice

* termination and ctle, enabled, calibration short open
xterm rxp rxn tap vdd_a 0 rx_term
xctle rxp rxn tap outp outn vdd_a 0 vdd_a 0 rx_ctle
cwrxp rxp 0 {0.15f*wire_scale}
cwrxn rxn 0 {0.15f*wire_scale}
cwtap tap 0 {0.15f*wire_scale}
cwoutp outp 0 {2f*wire_scale} ; line past all 16 samplers
cwoutn outn 0 {2f*wire_scale}

* sampler clocks, one phase each
.include clocks.spice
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

* samplers, trims at zero
xs0 outp outn clk0 q0 qb0 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs1 outp outn clk1 q1 qb1 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs2 outp outn clk2 q2 qb2 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs3 outp outn clk3 q3 qb3 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs4 outp outn clk4 q4 qb4 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs5 outp outn clk5 q5 qb5 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs6 outp outn clk6 q6 qb6 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs7 outp outn clk7 q7 qb7 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs8 outp outn clk8 q8 qb8 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs9 outp outn clk9 q9 qb9 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs10 outp outn clk10 q10 qb10 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs11 outp outn clk11 q11 qb11 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs12 outp outn clk12 q12 qb12 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs13 outp outn clk13 q13 qb13 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs14 outp outn clk14 q14 qb14 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs15 outp outn clk15 q15 qb15 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler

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

.save v(outp) v(outn) v(clk0) v(rxp) v(rxn)

* 18.6 ns holds 16 lead-in bits, one PRBS7 period and the 6 UI delay search.
* A 4 ps maximum step saved a third of the time points at ss but stopped with a time step
* too small in the channel ladder at ff -40 C with slow passives, so the step stays at 2 ps.
* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
.options minbreak=1f
.tran 1p 18600p 0 2p

* clock edge at the sampler pin
.meas tran clock_rise_s trig v(clk0) val={0.2*vdd} rise=2 targ v(clk0) val={0.8*vdd} rise=2

.control
run
rusage all
wrdata eye.txt v(outp) v(outn)
* with a .meas line in the deck, ngspice -b runs the analysis again after this block
* unless it quits here
quit
.endc
.end
