ring bench: band ends, fine codes near 2 GHz, start from a latched state, clock spacing at the sampler pins
* run in a folder that holds header.spice, cells.spice (every listed cell and rx_ring) and
* case.spice (code and start sources, initial state, samplers on or off, stop time)
.include header.spice
.include cells.spice
.include case.spice

.include ring_loads.sp

* same integration as the lane, so that a trained code sets the same frequency there
* a source corner less than 1 fs ahead is dropped rather than reached by a forced step of
* about 1e-21 s, at which rounding stops Newton converging (doc/failures.rst, Lane)
* loose newton tolerances, because the step limit and not convergence sets the accuracy here.
* They save 11 to 15% of the iterations, and no ring period moved by 0.002% or lane margin
* by 0.03 mV (lane at tt and ff -40 C, ring bench at ss -40 C)
.options klu method=gear maxord=2 minbreak=1f reltol=1e-2 vntol=1e-4 abstol=1e-9
.control
run
rusage time
rusage totalcputime
wrdata ring.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7) v(clk8) v(clk9) v(clk10) v(clk11) v(clk12) v(clk13) v(clk14) v(clk15) i(vring)
.endc
.end
