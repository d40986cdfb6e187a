* pseudo-differential ring stage with band legs and fine capacitor slice
.subckt ring_stage inp inn outp outn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_a vss

* supply resistors
* the stage draws its current through 700 ohm at each rail, so part of the delay is set
* by a resistor with no mobility drift; this holds the ring to about 1% over 20 C
Rhead vdd_a head {700*res_scale}
Rfoot foot vss {700*res_scale}
Cwhead head vss {0.15f*wire_scale}
Cwfoot foot vss {0.15f*wire_scale}

* main inverters
Nmainpp outp inp head vdd_a pmos_lvt l=20n nfin=6 ; band 0 near 1.9 GHz with the buffer load
Nmainpn outp inp foot vss nmos_lvt l=20n nfin=5
Nmainnp outn inn head vdd_a pmos_lvt l=20n nfin=6
Nmainnn outn inn foot vss nmos_lvt l=20n nfin=5

* cross-coupled keepers
Nkeeppp outp outn head vdd_a pmos_lvt l=20n nfin=1 ; weak, only aligns the two sides
Nkeeppn outp outn foot vss nmos_lvt l=20n nfin=1
Nkeepnp outn outp head vdd_a pmos_lvt l=20n nfin=1
Nkeepnn outn outp foot vss nmos_lvt l=20n nfin=1

* band legs
* the legs only pull down and share one tail per bit, which keeps each leg at three
* devices without a complement of the band bit; the keepers carry the speed-up to the
* rising side
Nleg0p outp inp tail0 vss nmos_lvt l=20n nfin=1 ; unit leg, 3 to 5% per band step
Nleg0n outn inn tail0 vss nmos_lvt l=20n nfin=1
Nleg0t tail0 band0 foot vss nmos_lvt l=20n nfin=2 ; twice the input so the switch costs little drive
Nleg1p outp inp tail1 vss nmos_lvt l=20n nfin=2
Nleg1n outn inn tail1 vss nmos_lvt l=20n nfin=2
Nleg1t tail1 band1 foot vss nmos_lvt l=20n nfin=4
Nleg2p outp inp tail2 vss nmos_lvt l=20n nfin=4
Nleg2n outn inn tail2 vss nmos_lvt l=20n nfin=4
Nleg2t tail2 band2 foot vss nmos_lvt l=20n nfin=8
Cwtail0 tail0 vss {0.15f*wire_scale}
Cwtail1 tail1 vss {0.15f*wire_scale}
Cwtail2 tail2 vss {0.15f*wire_scale}

* fine bank
* every bit sits on both outputs of every stage, so the load stays equal on all 16 nodes
* and the code moves no phase; bit k is 2^k copies of one capacitor and one-fin switch,
* so the weights stay binary at every corner
* the plate between a capacitor and its switch is the switch's own drain, not a routed
* net, so it carries no wire estimate; 0.15 fF there would outweigh the 14 aF unit
Cfinep0 outp platep0 {14a*cap_scale}
Cfinep1 outp platep1 {28a*cap_scale}
Cfinep2 outp platep2 {56a*cap_scale}
Cfinep3 outp platep3 {112a*cap_scale}
Cfinep4 outp platep4 {224a*cap_scale}
Cfinep5 outp platep5 {448a*cap_scale}
Cfinep6 outp platep6 {896a*cap_scale}
Nfinep0 platep0 fine0 vss vss nmos_rvt l=20n nfin=1 ; rvt so the plate dipping below ground does not turn an open switch on
Nfinep1 platep1 fine1 vss vss nmos_rvt l=20n nfin=2
Nfinep2 platep2 fine2 vss vss nmos_rvt l=20n nfin=4
Nfinep3 platep3 fine3 vss vss nmos_rvt l=20n nfin=8
Nfinep4 platep4 fine4 vss vss nmos_rvt l=20n nfin=16
Nfinep5 platep5 fine5 vss vss nmos_rvt l=20n nfin=32
Nfinep6 platep6 fine6 vss vss nmos_rvt l=20n nfin=64
Cfinen0 outn platen0 {14a*cap_scale}
Cfinen1 outn platen1 {28a*cap_scale}
Cfinen2 outn platen2 {56a*cap_scale}
Cfinen3 outn platen3 {112a*cap_scale}
Cfinen4 outn platen4 {224a*cap_scale}
Cfinen5 outn platen5 {448a*cap_scale}
Cfinen6 outn platen6 {896a*cap_scale}
Nfinen0 platen0 fine0 vss vss nmos_rvt l=20n nfin=1
Nfinen1 platen1 fine1 vss vss nmos_rvt l=20n nfin=2
Nfinen2 platen2 fine2 vss vss nmos_rvt l=20n nfin=4
Nfinen3 platen3 fine3 vss vss nmos_rvt l=20n nfin=8
Nfinen4 platen4 fine4 vss vss nmos_rvt l=20n nfin=16
Nfinen5 platen5 fine5 vss vss nmos_rvt l=20n nfin=32
Nfinen6 platen6 fine6 vss vss nmos_rvt l=20n nfin=64
.ends ring_stage
