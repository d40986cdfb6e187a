* source-degenerated ctle
.subckt rx_ctle inp inn outp outn ctle_en vdd_a vss

* loads and pair
rloadp vdd_a outp {200*res_scale} ; 0.18 V drop puts the output common mode near 0.51 V
rloadn vdd_a outn {200*res_scale} ; as rloadp
cbandp outp vss {60f*cap_scale} ; output pole near 11 GHz, peak at 6 GHz instead of 20 GHz
cbandn outn vss {60f*cap_scale} ; as cbandp
Ninp outn inp sourcep vss nmos_slvt l=20n nfin=160 asej=7.344e-14 adej=1.469e-13 psej=2.194e-06 pdej=4.388e-06 ; gm/id near 12 for 6 dB of high-frequency gain
Ninn outp inn sourcen vss nmos_slvt l=20n nfin=160 asej=7.344e-14 adej=1.469e-13 psej=2.194e-06 pdej=4.388e-06 ; as ninp

* degeneration
rdegen sourcep sourcen {200*res_scale} ; dc gain near 0 dB
cdegen sourcep sourcen {500f*cap_scale} ; zero at 1.6 GHz

* tail sources
Ntailp sourcep bias vss vss nmos_lvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.194e-06 ; ten times the mirror, 0.9 mA at 0.24 V
Ntailn sourcen bias vss vss nmos_lvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.194e-06 ; as ntailp

* bias mirror and enable
rbias feed bias {2.2k*res_scale} ; 0.1 mA at 0.7 V
Ndiode bias bias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; same fin current as the tails
Nfeed feed enable_b vdd_a vdd_a pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; 60 mV drop at 0.1 mA
Noff bias enable_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds the tails off while disabled
Ninvp enable_b ctle_en vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Ninvn enable_b ctle_en vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

cwsourcep sourcep vss {0.15f*wire_scale}
cwsourcen sourcen vss {0.15f*wire_scale}
cwbias bias vss {0.15f*wire_scale}
cwfeed feed vss {0.15f*wire_scale}
cwenable enable_b vss {0.15f*wire_scale}
.ends rx_ctle
