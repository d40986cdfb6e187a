* offset trim capacitor bank
.subckt trim_dac sidep siden trim0 trim1 trim2 trim3 trim4 trim5 vdd_a vss

* sign select
Ninvp trim5b trim5 vdd_a vdd_a pmos_lvt l=20n nfin=1
Ninvn trim5b trim5 vss vss nmos_lvt l=20n nfin=1
Nbankp bank trim5 sidep vdd_a pmos_lvt l=20n nfin=4 ; a few ps of rc, or the bank drops out of the decision
Nbankn bank trim5b siden vdd_a pmos_lvt l=20n nfin=4
Ndummyp dummy trim5b sidep vdd_a pmos_lvt l=20n nfin=4
Ndummyn dummy trim5 siden vdd_a pmos_lvt l=20n nfin=4

* the dummy copies the bank with every bit off, so that the sign bit alone moves no
* offset at any corner. A single capacitor missed the plate wire loads and left a 13 mV step at ss.
Cdummy0 dummy spare0 {0.077f*cap_scale}
Cdummy1 dummy spare1 {0.12f*cap_scale}
Cdummy2 dummy spare2 {0.194f*cap_scale}
Cdummy3 dummy spare3 {0.336f*cap_scale}
Cdummy4 dummy spare4 {0.569f*cap_scale}
Cdrain0 spare0 vss {0.012f*cap_scale} ; drain of an off bit switch
Cdrain1 spare1 vss {0.012f*cap_scale}
Cdrain2 spare2 vss {0.012f*cap_scale}
Cdrain3 spare3 vss {0.012f*cap_scale}
Cdrain4 spare4 vss {0.024f*cap_scale}
Rspare0 spare0 vss {1g*res_scale} ; dc path only
Rspare1 spare1 vss {1g*res_scale}
Rspare2 spare2 vss {1g*res_scale}
Rspare3 spare3 vss {1g*res_scale}
Rspare4 spare4 vss {1g*res_scale}

* binary bank
* an off capacitor sits in series with its plate wire load, so the values are not
* binary: each is sized so that switching it on adds a binary step of offset
C0 bank plate0 {0.077f*cap_scale}
C1 bank plate1 {0.12f*cap_scale}
C2 bank plate2 {0.194f*cap_scale}
C3 bank plate3 {0.336f*cap_scale}
C4 bank plate4 {0.569f*cap_scale}
Nbit0 plate0 trim0 vss vss nmos_lvt l=20n nfin=1
Nbit1 plate1 trim1 vss vss nmos_lvt l=20n nfin=1
Nbit2 plate2 trim2 vss vss nmos_lvt l=20n nfin=1
Nbit3 plate3 trim3 vss vss nmos_lvt l=20n nfin=1
Nbit4 plate4 trim4 vss vss nmos_lvt l=20n nfin=2

* wire loads
Cwbank bank vss {0.15f*wire_scale}
Cwdummy dummy vss {0.15f*wire_scale}
Cwsign trim5b vss {0.15f*wire_scale}
Cwplate0 plate0 vss {0.15f*wire_scale}
Cwplate1 plate1 vss {0.15f*wire_scale}
Cwplate2 plate2 vss {0.15f*wire_scale}
Cwplate3 plate3 vss {0.15f*wire_scale}
Cwplate4 plate4 vss {0.15f*wire_scale}
Cwspare0 spare0 vss {0.15f*wire_scale}
Cwspare1 spare1 vss {0.15f*wire_scale}
Cwspare2 spare2 vss {0.15f*wire_scale}
Cwspare3 spare3 vss {0.15f*wire_scale}
Cwspare4 spare4 vss {0.15f*wire_scale}
.ends trim_dac
