ring noise: white current noise at a ring node, one stage held at its trip point
* run in a folder that holds header.spice, cells.spice (ring_stage, phase_buffer) and
* case.spice (leg and fine levels of the code)
.include header.spice
.include cells.spice
.include case.spice

* supplies
vring vdd_ring 0 {vdd}
vbuffers vdd_a 0 {vdd}
vsampen samp_en 0 {vdd}

* stage with each input tied to its own output
* both inverters then sit at their trip point, where a ring node crosses and its noise
* moves the edge; the keepers see equal sides and add no offset
xstage outp outn outp outn leg0 leg1 leg2 leg3 leg4 leg5 leg6 legb0 legb1 legb2 legb3 legb4 legb5 legb6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd_ring 0 ring_stage

* node loads as in rx_ring and the ring bench
xbufferp outp clkp tapp samp_en vdd_a 0 phase_buffer
xbuffern outn clkn tapn samp_en vdd_a 0 phase_buffer
Nstartoffp outp 0 0 0 nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
Nstartoffn outn 0 0 0 nmos_lvt l=20n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=1.796e-06 pdej=1.796e-06
cwoutp outp 0 {0.15f*wire_scale}
cwoutn outn 0 {0.15f*wire_scale}
cwclkp clkp 0 {2f*wire_scale}
cwclkn clkn 0 {2f*wire_scale}
cwtapp tapp 0 {0.15f*wire_scale}
cwtapn tapn 0 {0.15f*wire_scale}

* test current into the node
* with a current source as the input, the input-referred noise is the output noise over
* the node's transimpedance, which is the noise current that every device puts into the node
iprobe 0 outp dc 0 ac 1

* no klu, because it breaks .noise
.options minbreak=1f
.control
op
print v(outp) v(outn)
noise v(outp) iprobe dec 10 1e6 1e11
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
rusage totalcputime
.endc
.end
