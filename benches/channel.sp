channel bench: differential S21 and a single-bit pulse between 100 ohm terminations

.include header.spice
.include cells.spice
.include channel_model.sp

* transmitter, one 125 ps bit after zeros, 400 mVppd into 100 ohm
Vtxp txp 0 ac 0.5 pwl(0 -0.2 100p -0.2 120p 0.2 225p 0.2 245p -0.2)
Vtxn txn 0 ac 0.5 180 pwl(0 0.2 100p 0.2 120p -0.2 225p -0.2 245p 0.2)
Rtxp txp inp 50
Rtxn txn inn 50

Xchannel inp inn outp outn channel

* receiver termination
Rrxp outp 0 50
Rrxn outn 0 50

.control
ac lin 6000 10meg 60g
let s21 = 2*(v(outp)-v(outn))
wrdata channel_ac.txt real(s21) imag(s21)

tran 1p 4n 0 1p
let vin = v(txp)-v(txn)
let vout = v(outp)-v(outn)
wrdata channel_tran.txt vin vout
.endc

.end
