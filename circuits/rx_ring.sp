* eight-stage ring, 16 phases
.subckt rx_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 start vdd_a vss

* every stage inverts, so the rising edge moves to the other side at each stage
* stage 7 is twisted back into stage 0
Xstage0 ph7 ph15 ph0 ph8 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage1 ph0 ph8 ph9 ph1 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage2 ph9 ph1 ph2 ph10 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage3 ph2 ph10 ph11 ph3 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage4 ph11 ph3 ph4 ph12 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage5 ph4 ph12 ph13 ph5 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage6 ph13 ph5 ph6 ph14 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage7 ph6 ph14 ph15 ph7 leg0 leg1 leg2 band2 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage

* band decoder
* thermometer of the band code, true and complement, shared by the eight stages
* 6 fins settle the leg lines within 180 ps at ss 105 C; with 2 fins the 3-high stacks took
* 310 ps

* legb0: nor of the three bits
Ndec0p2 dec0a band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07
Ndec0p1 dec0b band1 dec0a vdd_a pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=2.754e-15 psej=1.15e-07 pdej=1.15e-07
Ndec0p0 legb0 band0 dec0b vdd_a pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec0n2 legb0 band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec0n1 legb0 band1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec0n0 legb0 band0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* legb1: nor of band2 and band1
Ndec1p2 dec1a band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07
Ndec1p1 legb1 band1 dec1a vdd_a pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec1n2 legb1 band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec1n1 legb1 band1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* legb2: not (band2 or band1 and band0)
Ndec2p2 dec2a band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec2p1 legb2 band1 dec2a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec2p0 legb2 band0 dec2a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec2n2 legb2 band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec2n1 legb2 band1 dec2b vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec2n0 dec2b band0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07

* legb3: not band2
Ndec3p legb3 band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec3n legb3 band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* legb4: not (band2 and (band1 or band0))
Ndec4p2 legb4 band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec4p1 dec4a band1 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07
Ndec4p0 legb4 band0 dec4a vdd_a pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec4n1 legb4 band1 dec4b vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec4n0 legb4 band0 dec4b vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec4n2 dec4b band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* legb5: nand of band2 and band1
Ndec5p2 legb5 band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec5p1 legb5 band1 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec5n1 legb5 band1 dec5a vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec5n2 dec5a band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07

* legb6: nand of the three bits
Ndec6p2 legb6 band2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec6p1 legb6 band1 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec6p0 legb6 band0 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Ndec6n0 legb6 band0 dec6a vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=5.508e-15 psej=1.15e-07 pdej=2.3e-07
Ndec6n1 dec6a band1 dec6b vss nmos_lvt l=20n nfin=6 asej=2.754e-15 adej=2.754e-15 psej=1.15e-07 pdej=1.15e-07
Ndec6n2 dec6b band2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=2.754e-15 psej=2.3e-07 pdej=1.15e-07

* true lines
* leg3 is band2 itself
Nleg0p leg0 legb0 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg0n leg0 legb0 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg1p leg1 legb1 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg1n leg1 legb1 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg2p leg2 legb2 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg2n leg2 legb2 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg4p leg4 legb4 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg4n leg4 legb4 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg5p leg5 legb5 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg5n leg5 legb5 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6p leg6 legb6 vdd_a vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6n leg6 legb6 vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07

* wire loads
* the leg lines run past all eight stages
Cwleg0 leg0 vss {2f*wire_scale}
Cwlegb0 legb0 vss {2f*wire_scale}
Cwleg1 leg1 vss {2f*wire_scale}
Cwlegb1 legb1 vss {2f*wire_scale}
Cwleg2 leg2 vss {2f*wire_scale}
Cwlegb2 legb2 vss {2f*wire_scale}
Cwlegb3 legb3 vss {2f*wire_scale}
Cwleg4 leg4 vss {2f*wire_scale}
Cwlegb4 legb4 vss {2f*wire_scale}
Cwleg5 leg5 vss {2f*wire_scale}
Cwlegb5 legb5 vss {2f*wire_scale}
Cwleg6 leg6 vss {2f*wire_scale}
Cwlegb6 legb6 vss {2f*wire_scale}
Cwdec0a dec0a vss {0.15f*wire_scale}
Cwdec0b dec0b vss {0.15f*wire_scale}
Cwdec1a dec1a vss {0.15f*wire_scale}
Cwdec2a dec2a vss {0.15f*wire_scale}
Cwdec2b dec2b vss {0.15f*wire_scale}
Cwdec4a dec4a vss {0.15f*wire_scale}
Cwdec4b dec4b vss {0.15f*wire_scale}
Cwdec5a dec5a vss {0.15f*wire_scale}
Cwdec6a dec6a vss {0.15f*wire_scale}
Cwdec6b dec6b vss {0.15f*wire_scale}

* start pull-downs
* ph7 is stage 0's true input and ph8 its complement output, so holding both low gives
* stage 1 a differential input; a ring held with both outputs of one stage low would
* stay in the equal-node state
Nstart7 ph7 start vss vss nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06 ; overpowers the main pull-up; 8, 24 and 40 fins left the ring latched at ss 105 C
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
