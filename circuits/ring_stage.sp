* pseudo-differential ring stage with band legs and fine capacitor slice
.subckt ring_stage inp inn outp outn leg0 leg1 leg2 leg3 leg4 leg5 leg6
+ legb0 legb1 legb2 legb3 legb4 legb5 legb6 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 vdd_a vss

* supply resistors
* the stage draws its current through 250 ohm at each rail, so part of the delay is set
* by a resistor with no mobility drift; this narrows the spread over the corners and the
* drift over temperature
Rhead vdd_a head {250*res_scale} ; 300 ohm left band 7 below 2.1 GHz at ss 105 C once the junctions were in
Rfoot foot vss {250*res_scale}
Cwhead head vss {0.15f*wire_scale}
Cwfoot foot vss {0.15f*wire_scale}

* main inverters
Nmainpp outp inp head vdd_a pmos_lvt l=20n nfin=25 asej=2.295e-14 adej=2.295e-14 psej=7.43e-07 pdej=7.43e-07 ; band 0 still reaches 1.9 GHz at ff -40 C, band 7 2.1 GHz at ss 105 C
Nmainpn outp inp foot vss nmos_lvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=6.62e-07 pdej=6.62e-07
Nmainnp outn inn head vdd_a pmos_lvt l=20n nfin=25 asej=2.295e-14 adej=2.295e-14 psej=7.43e-07 pdej=7.43e-07
Nmainnn outn inn foot vss nmos_lvt l=20n nfin=22 asej=2.02e-14 adej=2.02e-14 psej=6.62e-07 pdej=6.62e-07

* cross-coupled keepers
Nkeeppp outp outn head vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; aligns the two sides, a sixth of the main device
Nkeeppn outp outn foot vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nkeepnp outn outp head vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nkeepnn outn outp foot vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07

* band legs
* rx_ring decodes the band to a thermometer, and leg k joins both inverters once the band
* exceeds k. each leg is about a tenth larger than the drive before it, so every band step
* is near 10% and a band move lands equally clear of the opposite threshold in every band;
* binary legs stepped 13% at band 0 and 7% at band 7. each leg has the main devices'
* resistance per fin, so the drive adds in proportion to the fins instead of saturating
* in one shared resistor
Nleg0pn outp inp tailn0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; legs of 3, 3, 4, 4, 5, 5 and 6 fins, the nearest whole fins to a ratio of 1.1
Nleg0nn outn inn tailn0 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg0tn tailn0 leg0 footn0 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; twice the input so the switch costs little drive
Nleg0pp outp inp tailp0 vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg0np outn inn tailp0 vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg0tp tailp0 legb0 headp0 vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Rlegn0 footn0 vss {1833*res_scale} ; the main resistor scaled to the leg
Rlegp0 vdd_a headp0 {2083*res_scale}
Cwfootn0 footn0 vss {0.15f*wire_scale}
Cwheadp0 headp0 vss {0.15f*wire_scale}
Cwtailn0 tailn0 vss {0.15f*wire_scale}
Cwtailp0 tailp0 vss {0.15f*wire_scale}

Nleg1pn outp inp tailn1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg1nn outn inn tailn1 vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg1tn tailn1 leg1 footn1 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg1pp outp inp tailp1 vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg1np outn inn tailp1 vdd_a pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07
Nleg1tp tailp1 legb1 headp1 vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Rlegn1 footn1 vss {1833*res_scale}
Rlegp1 vdd_a headp1 {2083*res_scale}
Cwfootn1 footn1 vss {0.15f*wire_scale}
Cwheadp1 headp1 vss {0.15f*wire_scale}
Cwtailn1 tailn1 vss {0.15f*wire_scale}
Cwtailp1 tailp1 vss {0.15f*wire_scale}

Nleg2pn outp inp tailn2 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg2nn outn inn tailn2 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg2tn tailn2 leg2 footn2 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nleg2pp outp inp tailp2 vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg2np outn inn tailp2 vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg2tp tailp2 legb2 headp2 vdd_a pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Rlegn2 footn2 vss {1375*res_scale}
Rlegp2 vdd_a headp2 {1562*res_scale}
Cwfootn2 footn2 vss {0.15f*wire_scale}
Cwheadp2 headp2 vss {0.15f*wire_scale}
Cwtailn2 tailn2 vss {0.15f*wire_scale}
Cwtailp2 tailp2 vss {0.15f*wire_scale}

Nleg3pn outp inp tailn3 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg3nn outn inn tailn3 vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg3tn tailn3 leg3 footn3 vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nleg3pp outp inp tailp3 vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg3np outn inn tailp3 vdd_a pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nleg3tp tailp3 legb3 headp3 vdd_a pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Rlegn3 footn3 vss {1375*res_scale}
Rlegp3 vdd_a headp3 {1562*res_scale}
Cwfootn3 footn3 vss {0.15f*wire_scale}
Cwheadp3 headp3 vss {0.15f*wire_scale}
Cwtailn3 tailn3 vss {0.15f*wire_scale}
Cwtailp3 tailp3 vss {0.15f*wire_scale}

Nleg4pn outp inp tailn4 vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg4nn outn inn tailn4 vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg4tn tailn4 leg4 footn4 vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nleg4pp outp inp tailp4 vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg4np outn inn tailp4 vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg4tp tailp4 legb4 headp4 vdd_a pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Rlegn4 footn4 vss {1100*res_scale}
Rlegp4 vdd_a headp4 {1250*res_scale}
Cwfootn4 footn4 vss {0.15f*wire_scale}
Cwheadp4 headp4 vss {0.15f*wire_scale}
Cwtailn4 tailn4 vss {0.15f*wire_scale}
Cwtailp4 tailp4 vss {0.15f*wire_scale}

Nleg5pn outp inp tailn5 vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg5nn outn inn tailn5 vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg5tn tailn5 leg5 footn5 vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nleg5pp outp inp tailp5 vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg5np outn inn tailp5 vdd_a pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nleg5tp tailp5 legb5 headp5 vdd_a pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Rlegn5 footn5 vss {1100*res_scale}
Rlegp5 vdd_a headp5 {1250*res_scale}
Cwfootn5 footn5 vss {0.15f*wire_scale}
Cwheadp5 headp5 vss {0.15f*wire_scale}
Cwtailn5 tailn5 vss {0.15f*wire_scale}
Cwtailp5 tailp5 vss {0.15f*wire_scale}

Nleg6pn outp inp tailn6 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6nn outn inn tailn6 vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6tn tailn6 leg6 footn6 vss nmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Nleg6pp outp inp tailp6 vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6np outn inn tailp6 vdd_a pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07
Nleg6tp tailp6 legb6 headp6 vdd_a pmos_lvt l=20n nfin=12 asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
Rlegn6 footn6 vss {916.7*res_scale}
Rlegp6 vdd_a headp6 {1042*res_scale}
Cwfootn6 footn6 vss {0.15f*wire_scale}
Cwheadp6 headp6 vss {0.15f*wire_scale}
Cwtailn6 tailn6 vss {0.15f*wire_scale}
Cwtailp6 tailp6 vss {0.15f*wire_scale}

* fine bank
* bit k is 2^k copies of one cell: a capacitor from the output to its plate, a capacitor
* from the plate to vss, the plate's own wire estimate, a hold resistor and a one-fin
* switch. The copies of a bit are written as one lumped cell. Every cell is the same, so
* the steps are binary at every corner; a bank sized bit by bit around one plate load is
* binary at one corner only, because the wire estimate does not follow cap_scale.
* the plate capacitor is several times the wire, so the step follows cap_scale like the
* rest of the fine load, and it keeps an open plate within 0.1 V of vss, where the
* resistor holds it; an open plate that swung below vss made the switch leak
Cfinep0 outp platep0 {268a*cap_scale} ; one cell, 0.16 to 0.18% of the period
Cplatep0 platep0 vss {650a*cap_scale} ; four times the wire
Nfinep0 platep0 fine0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; rvt for the least leakage of an open plate
Rholdp0 platep0 vss {500k*res_scale} ; settles an opened plate in 0.5 ns and loads it little at 2 GHz
Cwplatep0 platep0 vss {0.15f*wire_scale}
Cfinep1 outp platep1 {536a*cap_scale}
Cplatep1 platep1 vss {1300a*cap_scale}
Nfinep1 platep1 fine1 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rholdp1 platep1 vss {250k*res_scale}
Cwplatep1 platep1 vss {0.3f*wire_scale}
Cfinep2 outp platep2 {1072a*cap_scale}
Cplatep2 platep2 vss {2600a*cap_scale}
Nfinep2 platep2 fine2 vss vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rholdp2 platep2 vss {125k*res_scale}
Cwplatep2 platep2 vss {0.6f*wire_scale}
Cfinep3 outp platep3 {2144a*cap_scale}
Cplatep3 platep3 vss {5200a*cap_scale}
Nfinep3 platep3 fine3 vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Rholdp3 platep3 vss {62.5k*res_scale}
Cwplatep3 platep3 vss {1.2f*wire_scale}
Cfinep4 outp platep4 {4288a*cap_scale}
Cplatep4 platep4 vss {10400a*cap_scale}
Nfinep4 platep4 fine4 vss vss nmos_rvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Rholdp4 platep4 vss {31.25k*res_scale}
Cwplatep4 platep4 vss {2.4f*wire_scale}
Cfinep5 outp platep5 {8576a*cap_scale}
Cplatep5 platep5 vss {20800a*cap_scale}
Nfinep5 platep5 fine5 vss vss nmos_rvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Rholdp5 platep5 vss {15.625k*res_scale}
Cwplatep5 platep5 vss {4.8f*wire_scale}
Cfinep6 outp platep6 {17152a*cap_scale}
Cplatep6 platep6 vss {41600a*cap_scale}
Nfinep6 platep6 fine6 vss vss nmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Rholdp6 platep6 vss {7.8125k*res_scale}
Cwplatep6 platep6 vss {9.6f*wire_scale}
Cfinen0 outn platen0 {268a*cap_scale}
Cplaten0 platen0 vss {650a*cap_scale}
Nfinen0 platen0 fine0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rholdn0 platen0 vss {500k*res_scale}
Cwplaten0 platen0 vss {0.15f*wire_scale}
Cfinen1 outn platen1 {536a*cap_scale}
Cplaten1 platen1 vss {1300a*cap_scale}
Nfinen1 platen1 fine1 vss vss nmos_rvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Rholdn1 platen1 vss {250k*res_scale}
Cwplaten1 platen1 vss {0.3f*wire_scale}
Cfinen2 outn platen2 {1072a*cap_scale}
Cplaten2 platen2 vss {2600a*cap_scale}
Nfinen2 platen2 fine2 vss vss nmos_rvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rholdn2 platen2 vss {125k*res_scale}
Cwplaten2 platen2 vss {0.6f*wire_scale}
Cfinen3 outn platen3 {2144a*cap_scale}
Cplaten3 platen3 vss {5200a*cap_scale}
Nfinen3 platen3 fine3 vss vss nmos_rvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Rholdn3 platen3 vss {62.5k*res_scale}
Cwplaten3 platen3 vss {1.2f*wire_scale}
Cfinen4 outn platen4 {4288a*cap_scale}
Cplaten4 platen4 vss {10400a*cap_scale}
Nfinen4 platen4 fine4 vss vss nmos_rvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Rholdn4 platen4 vss {31.25k*res_scale}
Cwplaten4 platen4 vss {2.4f*wire_scale}
Cfinen5 outn platen5 {8576a*cap_scale}
Cplaten5 platen5 vss {20800a*cap_scale}
Nfinen5 platen5 fine5 vss vss nmos_rvt l=20n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07
Rholdn5 platen5 vss {15.625k*res_scale}
Cwplaten5 platen5 vss {4.8f*wire_scale}
Cfinen6 outn platen6 {17152a*cap_scale}
Cplaten6 platen6 vss {41600a*cap_scale}
Nfinen6 platen6 fine6 vss vss nmos_rvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Rholdn6 platen6 vss {7.8125k*res_scale}
Cwplaten6 platen6 vss {9.6f*wire_scale}
.ends ring_stage
