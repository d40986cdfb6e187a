* line termination and common-mode divider
.subckt rx_term padp padn tap vdd_a vss

* 100 ohm differential
rtermp padp tap {50*res_scale} ; half the 100 ohm line
rtermn padn tap {50*res_scale} ; as rtermp

* centre tap at three quarters of vdd_a
rtop vdd_a tap {1.2k*res_scale} ; 0.1 mW with the bottom leg
rbottom tap vss {3.6k*res_scale} ; tap at 0.75 vdd_a with rtop
cdecouple tap vss {2p*cap_scale} ; 20 ohm at 4 GHz for the common mode

.ends rx_term
