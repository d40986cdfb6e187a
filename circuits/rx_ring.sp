* eight-stage ring, 16 phases
.subckt rx_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 start vdd_a vss

* every stage inverts, so the rising edge moves to the other side at each stage
* stage 7 is twisted back into stage 0
Xstage0 ph7 ph15 ph0 ph8 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage1 ph0 ph8 ph9 ph1 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage2 ph9 ph1 ph2 ph10 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage3 ph2 ph10 ph11 ph3 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage4 ph11 ph3 ph4 ph12 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage5 ph4 ph12 ph13 ph5 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage6 ph13 ph5 ph6 ph14 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage7 ph6 ph14 ph15 ph7 band0 band1 band2 bandb0 bandb1 bandb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage

* band complements for the pull-up legs
Nbandp0 bandb0 band0 vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbandn0 bandb0 band0 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbandp1 bandb1 band1 vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbandn1 bandb1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbandp2 bandb2 band2 vdd_a vdd_a pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nbandn2 bandb2 band2 vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* wire loads
* the complements run past all eight stages
Cwbandb0 bandb0 vss {2f*wire_scale}
Cwbandb1 bandb1 vss {2f*wire_scale}
Cwbandb2 bandb2 vss {2f*wire_scale}

* start pull-downs
* ph7 is stage 0's true input and ph8 its complement output, so holding both low gives
* stage 1 a differential input; a ring held with both outputs of one stage low would
* stay in the equal-node state
Nstart7 ph7 start vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 ; overpowers the main pull-up; 8 fins left the ring latched at ss 105 C
Nstart8 ph8 start vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06

* the same device, held off, on every other phase keeps the 16 loads equal
Nstartoff0 ph0 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff1 ph1 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff2 ph2 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff3 ph3 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff4 ph4 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff5 ph5 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff6 ph6 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff9 ph9 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff10 ph10 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff11 ph11 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff12 ph12 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff13 ph13 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff14 ph14 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoff15 ph15 vss vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
.ends rx_ring
