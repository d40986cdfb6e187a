* offset trim capacitor banks, one on each strongarm output
.subckt trim_dac sidep siden selectp0 selectp1 selectp2 selectp3 selectp4 selectn0 selectn1 selectn2
+ selectn3 selectn4 vdd_a vss

* banks
* the selects are active low and come decoded from the logic: a positive code pulls down
* the selects of its set bits on the sidep bank, a negative one those on the siden bank.
* An off capacitor sits in series with its plate wire load, so the values are not
* binary: each is sized so that switching it on adds a binary step of offset. The values
* are those of the earlier single bank, which reached only 62 mV at ff -40 C through its
* sign switches; directly on the outputs they reach further.
Cp0 sidep platep0 {0.0924f*cap_scale} ; one step
Cp1 sidep platep1 {0.144f*cap_scale} ; two steps
Cp2 sidep platep2 {0.2328f*cap_scale} ; four steps
Cp3 sidep platep3 {0.4032f*cap_scale} ; eight steps
Cp4 sidep platep4 {0.6828f*cap_scale} ; sixteen steps
Cn0 siden platen0 {0.0924f*cap_scale} ; one step
Cn1 siden platen1 {0.144f*cap_scale} ; two steps
Cn2 siden platen2 {0.2328f*cap_scale} ; four steps
Cn3 siden platen3 {0.4032f*cap_scale} ; eight steps
Cn4 siden platen4 {0.6828f*cap_scale} ; sixteen steps

* plate switches
* an on bit ties its plate to vdd_a and an off bit leaves it floating near vdd_a. A plate
* switched to vss went below ground when its side fell, and its off switch then conducted
* and pumped the plate to a level that followed the decisions before, so the threshold
* had a memory. A pmos switch to vdd_a sees its plate only below its source and stays off.
* The switches are slvt, so that an off plate's leakage to vdd_a outweighs the solver's
* gmin to ground: with lvt switches the operating point failed at ff -40 C.
Nbitp0 platep0 selectp0 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, restores the plate well within the precharge
Nbitp1 platep1 selectp1 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitp2 platep2 selectp2 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitp3 platep3 selectp3 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitp4 platep4 selectp4 vdd_a vdd_a pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; the largest capacitor takes two fins to keep its rc
Nbitn0 platen0 selectn0 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitn1 platen1 selectn1 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitn2 platen2 selectn2 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitn3 platen3 selectn3 vdd_a vdd_a pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; as nbitp0
Nbitn4 platen4 selectn4 vdd_a vdd_a pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; as nbitp4

* wire loads
Cwplatep0 platep0 vss {0.15f*wire_scale}
Cwplatep1 platep1 vss {0.15f*wire_scale}
Cwplatep2 platep2 vss {0.15f*wire_scale}
Cwplatep3 platep3 vss {0.15f*wire_scale}
Cwplatep4 platep4 vss {0.15f*wire_scale}
Cwplaten0 platen0 vss {0.15f*wire_scale}
Cwplaten1 platen1 vss {0.15f*wire_scale}
Cwplaten2 platen2 vss {0.15f*wire_scale}
Cwplaten3 platen3 vss {0.15f*wire_scale}
Cwplaten4 platen4 vss {0.15f*wire_scale}
.ends trim_dac
