common mode of the ctle output at the operating point, line idle, 16 sampler inputs as its load
* run in a folder that holds header.spice and cells.spice (rx_term, rx_ctle, sampler, trim_dac)
.include header.spice
.include cells.spice

vdda vdd_a 0 {vdd}

* the line is ac coupled, so at dc the idle pads hold only the termination and their own 150 fF
cpadp rxp 0 150f
cpadn rxn 0 150f
cwrxp rxp 0 {0.15f*wire_scale}
cwrxn rxn 0 {0.15f*wire_scale}

* termination and ctle, enabled, out of calibration
xterm rxp rxn tap vdd_a 0 rx_term
xctle rxp rxn tap outp outn vdd_a 0 vdd_a 0 rx_ctle
cwoutp outp 0 {2f*wire_scale} ; line past all 16 samplers
cwoutn outn 0 {2f*wire_scale}

* samplers with clocks low and trims at zero
xs0 outp outn 0 q0 qb0 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs1 outp outn 0 q1 qb1 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs2 outp outn 0 q2 qb2 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs3 outp outn 0 q3 qb3 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs4 outp outn 0 q4 qb4 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs5 outp outn 0 q5 qb5 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs6 outp outn 0 q6 qb6 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs7 outp outn 0 q7 qb7 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs8 outp outn 0 q8 qb8 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs9 outp outn 0 q9 qb9 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs10 outp outn 0 q10 qb10 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs11 outp outn 0 q11 qb11 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs12 outp outn 0 q12 qb12 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs13 outp outn 0 q13 qb13 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs14 outp outn 0 q14 qb14 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler
xs15 outp outn 0 q15 qb15 vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a vdd_a 0 sampler

.options klu

* the sr latches are bistable, so each starts from a set state; without it the operating
* point failed at ss -40 C after 38,000 iterations
.nodeset v(q0)={vdd} v(qb0)=0 v(q1)={vdd} v(qb1)=0 v(q2)={vdd} v(qb2)=0 v(q3)={vdd} v(qb3)=0
.nodeset v(q4)={vdd} v(qb4)=0 v(q5)={vdd} v(qb5)=0 v(q6)={vdd} v(qb6)=0 v(q7)={vdd} v(qb7)=0
.nodeset v(q8)={vdd} v(qb8)=0 v(q9)={vdd} v(qb9)=0 v(q10)={vdd} v(qb10)=0 v(q11)={vdd} v(qb11)=0
.nodeset v(q12)={vdd} v(qb12)=0 v(q13)={vdd} v(qb13)=0 v(q14)={vdd} v(qb14)=0 v(q15)={vdd} v(qb15)=0
.control
op
print v(outp) v(outn)
rusage all
.endc
.end
