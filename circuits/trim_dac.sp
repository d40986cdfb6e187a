* offset trim capacitor bank
.subckt trim_dac sidep siden trim0 trim1 trim2 trim3 trim4 trim5 vdd_a vss

* sign select
Ninvp trim5b trim5 vdd_a vdd_a pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, a static level for two switch gates
Ninvn trim5b trim5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, as ninvp
Nbankp bank trim5 sidep vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=2.03e-07 pdej=1.015e-07 ; a few ps of rc with the full bank, or the bank drops out of the decision
Nbankn bank trim5b siden vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=2.03e-07 pdej=1.015e-07 ; as nbankp
Ndummyp dummy trim5b sidep vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=2.03e-07 pdej=1.015e-07 ; same as the bank switches, so both sides see one load
Ndummyn dummy trim5 siden vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=2.295e-15 psej=2.03e-07 pdej=1.015e-07 ; as ndummyp

* the dummy copies the bank with every bit off, so that the sign bit alone moves no
* offset at any corner. Its plates sit on real off switches: an off plate is pushed below
* ground when its side falls and the switch then conducts, which a fixed capacitor did not copy.
Cdummy0 dummy spare0 {0.0924f*cap_scale} ; as c0
Cdummy1 dummy spare1 {0.144f*cap_scale} ; as c1
Cdummy2 dummy spare2 {0.2328f*cap_scale} ; as c2
Cdummy3 dummy spare3 {0.4032f*cap_scale} ; as c3
Cdummy4 dummy spare4 {0.6828f*cap_scale} ; as c4
Nspare0 spare0 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit0, held off
Nspare1 spare1 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit1, held off
Nspare2 spare2 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit2, held off
Nspare3 spare3 vss vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit3, held off
Nspare4 spare4 vss vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; as nbit4, held off

* binary bank
* an off capacitor sits in series with its plate wire load, so the values are not
* binary: each is sized so that switching it on adds a binary step of offset. The bank is
* 1.2 times the first one, which reached only -69 and +64 mV at ff -40 C.
C0 bank plate0 {0.0924f*cap_scale} ; one step
C1 bank plate1 {0.144f*cap_scale} ; two steps
C2 bank plate2 {0.2328f*cap_scale} ; four steps
C3 bank plate3 {0.4032f*cap_scale} ; eight steps
C4 bank plate4 {0.6828f*cap_scale} ; sixteen steps
Nbit0 plate0 trim0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, grounds the plate well within the precharge
Nbit1 plate1 trim1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit0
Nbit2 plate2 trim2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit0
Nbit3 plate3 trim3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbit0
Nbit4 plate4 trim4 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; the largest capacitor takes two fins to keep its rc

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
