* source-degenerated ctle with a calibration replica
.subckt rx_ctle inp inn tap outp outn ctle_en cal_short vdd_a vss

* loads and pair
rloadp vdd_a outp {200*res_scale} ; 0.18 V drop puts the output common mode near 0.51 V
rloadn vdd_a outn {200*res_scale} ; as rloadp
cbandp outp vss {55f*cap_scale} ; output pole near 11 GHz, peak at 6 GHz instead of 20 GHz, with 5 fF of replica and short
cbandn outn vss {55f*cap_scale} ; as cbandp
Ninp outn inp sourcep vss nmos_slvt l=20n nfin=160 asej=7.344e-14 adej=1.469e-13 psej=2.194e-06 pdej=4.388e-06 ; gm/id near 12 for 6 dB of high-frequency gain
Ninn outp inn sourcen vss nmos_slvt l=20n nfin=160 asej=7.344e-14 adej=1.469e-13 psej=2.194e-06 pdej=4.388e-06 ; as ninp

* degeneration
rdegen sourcep sourcen {200*res_scale} ; dc gain near 0 dB
cdegen sourcep sourcen {500f*cap_scale} ; zero at 1.6 GHz

* tail sources
Ntailp sourcep bias vss vss nmos_lvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.194e-06 ; ten times the mirror, 0.9 mA at 0.24 V
Ntailn sourcen bias vss vss nmos_lvt l=20n nfin=80 asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.194e-06 ; as ntailp

* data bias, on with ctle_en while cal_short is low
rbias feed bias {2.2k*res_scale} ; 0.1 mA at 0.7 V
Ndiode bias bias vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; same fin current as the tails
Nfeed feed data_b vdd_a vdd_a pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; 60 mV drop at 0.1 mA
Noff bias data_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds the tails off outside data

* calibration replica
* under cal_short the tail current moves to this pair, whose gates sit on the quiet centre
* tap, so the loads keep their current and the outputs their common mode with no line in them
Nrepp outn tap replica vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 ; as ninp, same operating point
Nrepn outp tap replica vss nmos_slvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 ; as ninp
Nrtail replica bias_cal vss vss nmos_lvt l=20n nfin=160 asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 ; both data tails in one
rbiascal feedcal bias_cal {2.2k*res_scale} ; as rbias
Ndiodecal bias_cal bias_cal vss vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; as ndiode
Nfeedcal feedcal cal_b2 vdd_a vdd_a pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; as nfeed
Noffcal bias_cal cal_b2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds the replica off outside calibration

* output short
Nshort outp cal_b outn vdd_a pmos_lvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; shunts what the idle pair still couples from the line

* enables
Ncalp cal_b cal_short vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Ncaln cal_b cal_short vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndatap1 data_b ctle_en vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nand of ctle_en and cal_b
Ndatap2 data_b cal_b vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndatan1 data_b ctle_en data_stack vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ndatan2 data_stack cal_b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08
Ncalenp1 cal_b2 ctle_en vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nand of ctle_en and cal_short
Ncalenp2 cal_b2 cal_short vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ncalenn1 cal_b2 ctle_en cal_stack vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=4.75e-08 pdej=9.5e-08
Ncalenn2 cal_stack cal_short vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=4.75e-08

cwsourcep sourcep vss {0.15f*wire_scale}
cwsourcen sourcen vss {0.15f*wire_scale}
cwbias bias vss {0.15f*wire_scale}
cwfeed feed vss {0.15f*wire_scale}
cwreplica replica vss {0.15f*wire_scale}
cwbiascal bias_cal vss {0.15f*wire_scale}
cwfeedcal feedcal vss {0.15f*wire_scale}
cwcal cal_b vss {0.15f*wire_scale}
cwdata data_b vss {0.15f*wire_scale}
cwdatastack data_stack vss {0.15f*wire_scale}
cwcalen cal_b2 vss {0.15f*wire_scale}
cwcalstack cal_stack vss {0.15f*wire_scale}
.ends rx_ctle
