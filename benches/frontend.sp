* front end under cal_short: 1010 preamble through the channel into 16 clocked samplers
.include header.spice
.include cells.spice
.include channel_model.sp

vdda vdd_a 0 {vdd}

* far end and channel
.include stimulus.spice

* termination and ctle, enabled, calibration short closed
xterm rxp rxn tap vdd_a 0 rx_term
xctle rxp rxn tap outp outn vdd_a vdd_a vdd_a 0 rx_ctle
cwrxp rxp 0 {0.15f*wire_scale}
cwrxn rxn 0 {0.15f*wire_scale}
cwtap tap 0 {0.15f*wire_scale}
cwoutp outp 0 {2f*wire_scale} ; line past all 16 samplers
cwoutn outn 0 {2f*wire_scale}

* sampler clocks at 2 GHz, one phase each, as the ring runs during calibration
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

* retime flop inputs on q as gate loads
Nflopn0 0 q0 0 0 nmos_rvt l=20n nfin=1
Nflopp0 vdd_a q0 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn1 0 q1 0 0 nmos_rvt l=20n nfin=1
Nflopp1 vdd_a q1 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn2 0 q2 0 0 nmos_rvt l=20n nfin=1
Nflopp2 vdd_a q2 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn3 0 q3 0 0 nmos_rvt l=20n nfin=1
Nflopp3 vdd_a q3 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn4 0 q4 0 0 nmos_rvt l=20n nfin=1
Nflopp4 vdd_a q4 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn5 0 q5 0 0 nmos_rvt l=20n nfin=1
Nflopp5 vdd_a q5 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn6 0 q6 0 0 nmos_rvt l=20n nfin=1
Nflopp6 vdd_a q6 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn7 0 q7 0 0 nmos_rvt l=20n nfin=1
Nflopp7 vdd_a q7 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn8 0 q8 0 0 nmos_rvt l=20n nfin=1
Nflopp8 vdd_a q8 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn9 0 q9 0 0 nmos_rvt l=20n nfin=1
Nflopp9 vdd_a q9 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn10 0 q10 0 0 nmos_rvt l=20n nfin=1
Nflopp10 vdd_a q10 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn11 0 q11 0 0 nmos_rvt l=20n nfin=1
Nflopp11 vdd_a q11 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn12 0 q12 0 0 nmos_rvt l=20n nfin=1
Nflopp12 vdd_a q12 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn13 0 q13 0 0 nmos_rvt l=20n nfin=1
Nflopp13 vdd_a q13 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn14 0 q14 0 0 nmos_rvt l=20n nfin=1
Nflopp14 vdd_a q14 vdd_a vdd_a pmos_rvt l=20n nfin=1
Nflopn15 0 q15 0 0 nmos_rvt l=20n nfin=1
Nflopp15 vdd_a q15 vdd_a vdd_a pmos_rvt l=20n nfin=1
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

.save v(outp) v(outn) v(rxp) v(rxn)

* the leak is judged over the last 2 ns, four sampler clock periods after the line,
* the ctle and the samplers have settled
.options minbreak=1f
.tran 1p 4000p 0 2p

.control
run
rusage all
wrdata frontend.txt v(outp) v(outn) v(rxp) v(rxn)
.endc
.end
