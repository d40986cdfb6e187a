ring jitter: period jitter of the ring from its devices' own noise, at one code
* run in a folder that holds header.spice, cells.spice (every listed cell and rx_ring) and
* case.spice (seed, noise step and sigma, code and start sources, initial state, stop time)
.include header.spice
.include cells.spice
.include case.spice

.include ring_loads.sp

* device noise
* one white current source on every ring node, sized from the stage's .noise density.
* trrandom takes its delay ahead of sigma (type, step, delay, sigma, mean); with sigma in the
* third place a source is silent
inoise0 0 ph0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise1 0 ph1 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise2 0 ph2 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise3 0 ph3 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise4 0 ph4 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise5 0 ph5 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise6 0 ph6 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise7 0 ph7 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise8 0 ph8 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise9 0 ph9 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise10 0 ph10 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise11 0 ph11 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise12 0 ph12 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise13 0 ph13 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise14 0 ph14 trrandom(2 {noise_step} 0 {noise_sigma} 0)
inoise15 0 ph15 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* integration as in the ring bench
* the noise breakpoints restart the step at each noise_step
.options klu method=gear maxord=2 minbreak=1f reltol=1e-2 vntol=1e-4 abstol=1e-9
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) @inoise0[current] @inoise15[current]
.control
run
rusage time
rusage totalcputime

* statistics of two sources, so that a source stuck at one value is caught
let source0_mean = mean(@inoise0[current])
let source0_rms = sqrt(mean(@inoise0[current] * @inoise0[current]))
let source15_mean = mean(@inoise15[current])
let source15_rms = sqrt(mean(@inoise15[current] * @inoise15[current]))
print source0_mean source0_rms source15_mean source15_rms
wrdata jitter.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
.endc
.end
