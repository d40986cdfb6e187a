* source-degenerated ctle
.subckt rx_ctle inp inn outp outn ctle_en vdd_a vss

* loads and pair
rloadp vdd_a outp {200*res_scale} ; 0.18 V drop puts the output common mode near 0.51 V
rloadn vdd_a outn {200*res_scale} ; as rloadp
cbandp outp vss {60f*cap_scale} ; output pole near 11 GHz, peak at 6 GHz instead of 20 GHz
cbandn outn vss {60f*cap_scale} ; as cbandp
Ninp outn inp sourcep vss nmos_slvt l=20n nfin=160 ; gm/id near 12 for 6 dB of high-frequency gain
Ninn outp inn sourcen vss nmos_slvt l=20n nfin=160 ; as ninp

* degeneration
rdegen sourcep sourcen {200*res_scale} ; dc gain near 0 dB
cdegen sourcep sourcen {500f*cap_scale} ; zero at 1.6 GHz

* tail sources
Ntailp sourcep bias vss vss nmos_lvt l=20n nfin=80 ; ten times the mirror, 0.9 mA at 0.24 V
Ntailn sourcen bias vss vss nmos_lvt l=20n nfin=80 ; as ntailp

* bias mirror and enable
rbias feed bias {2.2k*res_scale} ; 0.1 mA at 0.7 V
Ndiode bias bias vss vss nmos_lvt l=20n nfin=8 ; same fin current as the tails
Nfeed feed enable_b vdd_a vdd_a pmos_lvt l=20n nfin=12 ; 60 mV drop at 0.1 mA
Noff bias enable_b vss vss nmos_lvt l=20n nfin=1 ; holds the tails off while disabled
Ninvp enable_b ctle_en vdd_a vdd_a pmos_lvt l=20n nfin=1 ; static control
Ninvn enable_b ctle_en vss vss nmos_lvt l=20n nfin=1

cwsourcep sourcep vss {0.15f*wire_scale}
cwsourcen sourcen vss {0.15f*wire_scale}
cwbias bias vss {0.15f*wire_scale}
cwfeed feed vss {0.15f*wire_scale}
cwenable enable_b vss {0.15f*wire_scale}
.ends rx_ctle
