* eight-stage ring, 16 phases
.subckt rx_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss

* every stage inverts, so the rising edge moves to the other side at each stage
* stage 7 is twisted back into stage 0
Xstage0 ph7 ph15 ph0 ph8 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage1 ph0 ph8 ph9 ph1 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage2 ph9 ph1 ph2 ph10 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage3 ph2 ph10 ph11 ph3 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage4 ph11 ph3 ph4 ph12 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage5 ph4 ph12 ph13 ph5 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage6 ph13 ph5 ph6 ph14 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
Xstage7 ph6 ph14 ph15 ph7 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss ring_stage
.ends rx_ring
