* settle bench: ctle output after ctle_en rises, 1010 data through the channel into 16 idle samplers
.include header.spice
.include cells.spice
.include channel_model.sp

vdda vdd_a 0 {vdd}

* far end and channel
.include stimulus.spice

* enable and calibration steps through a driver's resistance
.include enable.spice
ren enable_src ctle_en {200*res_scale}
cwen ctle_en 0 {2f*wire_scale}
rcal cal_src cal_short {200*res_scale}
cwcal cal_short 0 {0.15f*wire_scale}

* termination and ctle
xterm rxp rxn tap vdd_a 0 rx_term
xctle rxp rxn tap outp outn ctle_en cal_short vdd_a 0 rx_ctle
cwrxp rxp 0 {0.15f*wire_scale}
cwrxn rxn 0 {0.15f*wire_scale}
cwtap tap 0 {0.15f*wire_scale}
cwoutp outp 0 {2f*wire_scale} ; line past all 16 samplers
cwoutn outn 0 {2f*wire_scale}

* samplers as the ctle load, clocks held low and trims at zero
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

.save v(outp) v(outn) v(ctle_en) v(cal_short)

* the enable rises at 2 ns, once the channel carries the pattern, and the swing has settled
* over 3.5 to 4.5 ns; cal_short then rises at 4.5 ns and 5 to 6 ns give the line's leak
* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
.options minbreak=1f
.tran 1p 6000p 0 2p

.control
run
rusage all
wrdata settle.txt v(outp) v(outn) v(ctle_en) v(cal_short)
.endc
.end
