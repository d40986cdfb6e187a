* front end development testbench
.include header.spice
.include cells.spice
.include channel_model.sp

vdda vdd_a 0 {vdd}
vddt vdd_t 0 {vdd}
vdds vdd_s 0 {vdd}
ven ctle_en 0 {vdd}
vcal cal_short 0 0

* far end, differential ac
vtxp txp_src 0 dc 0 ac 0.5
vtxn txn_src 0 dc 0 ac 0.5 180
rtxp txp_src txp 50
rtxn txn_src txn 50
xpadtp txp pad
xpadtn txn pad
xchannel txp txn rxp rxn channel
xpadrp rxp pad
xpadrn rxn pad

* front end with its sampler load
xterm rxp rxn tap vdd_t 0 rx_term
xctle rxp rxn tap outp outn ctle_en cal_short vdd_a 0 rx_ctle
cwrxp rxp 0 {0.15f*wire_scale}
cwrxn rxn 0 {0.15f*wire_scale}
cwtap tap 0 {0.15f*wire_scale}
cwoutp outp 0 {2f*wire_scale}
cwoutn outn 0 {2f*wire_scale}
xs0 outp outn 0 q0 qb0 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs1 outp outn 0 q1 qb1 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs2 outp outn 0 q2 qb2 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs3 outp outn 0 q3 qb3 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs4 outp outn 0 q4 qb4 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs5 outp outn 0 q5 qb5 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs6 outp outn 0 q6 qb6 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs7 outp outn 0 q7 qb7 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs8 outp outn 0 q8 qb8 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs9 outp outn 0 q9 qb9 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs10 outp outn 0 q10 qb10 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs11 outp outn 0 q11 qb11 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs12 outp outn 0 q12 qb12 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs13 outp outn 0 q13 qb13 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs14 outp outn 0 q14 qb14 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler
xs15 outp outn 0 q15 qb15 vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s vdd_s 0 sampler

* termination alone, 1 mA differential test current
iopen zp zn dc 0 ac 1m
xtermopen zp zn ztap vdd_t 0 rx_term

* ctle held off
voff vdd_off 0 {vdd}
xctleoff zp zn ztap offp offn 0 0 vdd_off 0 rx_ctle

* ctle under cal_short on the same pads, outputs against the pad signal
vcalsupply vdd_cal 0 {vdd}
xctlecal zp zn ztap calp caln vdd_cal vdd_cal vdd_cal 0 rx_ctle

.control
op
print v(rxp) v(outp) v(outn) v(xctle.sourcep) v(xctle.bias) v(xctle.feed) v(calp) v(caln)
let ctle_mw = -1e3*v(vdd_a)*i(vdda)
* two terminations share vdd_t
let term_mw = -1e3*v(vdd_t)*i(vddt)/2
let off_uw = -1e6*v(vdd_off)*i(voff)
let cal_mw = -1e3*v(vdd_cal)*i(vcalsupply)
print ctle_mw term_mw off_uw cal_mw v(offp) v(offn)

ac dec 40 1e7 3e10
let pads = db(v(rxp)-v(rxn))
let ctle = db(v(outp)-v(outn)) - pads
let zopen = mag(v(zp)-v(zn))/1m
let isolation = db(v(calp)-v(caln)) - db(v(zp)-v(zn))
meas ac ctle_dc find ctle at=1e7
meas ac ctle_4g find ctle at=4e9
meas ac ctle_peak max ctle
meas ac zopen_dc find zopen at=1e7
meas ac zopen_4g find zopen at=4e9
meas ac isolation_4g find isolation at=4e9
.endc
.end
