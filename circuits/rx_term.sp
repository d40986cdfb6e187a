* line termination, common-mode divider and calibration short
.subckt rx_term padp padn cal_short vdd_a vss

* 100 ohm differential
rtermp padp tap {50*res_scale} ; half the 100 ohm line
rtermn padn tap {50*res_scale} ; as rtermp

* centre tap at three quarters of vdd_a
rtop vdd_a tap {1.2k*res_scale} ; 0.1 mW with the bottom leg
rbottom tap vss {3.6k*res_scale} ; tap at 0.75 vdd_a with rtop
cdecouple tap vss {2p*cap_scale} ; 20 ohm at 4 GHz for the common mode

* calibration short
* a pmos is used because an nmos would get only 0.18 V of drive above the 0.52 V common mode
Nshort padp cal_b padn vdd_a pmos_slvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 ; about 130 ohm
Ninvp cal_b cal_short vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Ninvn cal_b cal_short vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

cwtap tap vss {0.15f*wire_scale}
cwcal cal_b vss {0.15f*wire_scale}
.ends rx_term
