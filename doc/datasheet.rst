rimless-cdr-rx datasheet
========================

rimless-cdr-rx is the receive lane of an 8 Gb/s NRZ port in ASAP7 at 0.7 V. It needs no reference clock. An eight-stage pseudo-differential ring at 2 GHz gives 16 phases 31.25 ps apart, 16 StrongARM samplers take four samples of every bit, and a deserialiser built from kit flip-flops hands 64 samples per 500 MHz word clock to the logic. The logic finds the data edges among the samples, picks the sample opposite the edge for each bit and steers the ring code with the quantised edge error.

Every figure below is from a schematic simulation in ngspice 45 on the kit's predictive models, or from the real-number model, as its row says. Nothing is extracted from a layout.

Lane ports
----------

=================  =====  ======  =====================================================
Port               Dir    Width   Meaning
=================  =====  ======  =====================================================
rxp, rxn           in     1       line pads, 150 fF of pad and ESD capacitance each
ctle_en            in     1       CTLE bias enable
samp_en            in     1       sampler clock enable
cal_short          in     1       shorts the CTLE inputs for offset calibration
band               in     3       ring band, a higher band is faster
fine               in     7       ring fine code, a set bit adds capacitance
trim               in     16 x 6  per sampler, bit 5 the sign and bits 4 to 0 the magnitude
samples            out    64      sample i from phase i mod 16 in ring cycle i div 16
wclk               out    1       word clock, 500 MHz
vdd_a, vdd_d, vss  supply         analog and clock buffers, deserialiser and divider, ground
=================  =====  ======  =====================================================

The logic's ports and status registers are in registers.rst.

Blocks
------

================  ========  ===========================================================================
Block             Devices   Design
================  ========  ===========================================================================
rx_term           3         2 x 50 ohm to a centre tap at 0.75 vdd_a, held by a 1.2k/3.6k divider with 2 pF
rx_ctle           9         NMOS pair with split tails, 200 ohm parallel 500 fF degeneration, 200 ohm loads
ring_stage        31        main inverters with supply resistors, keepers, three band legs, 7-bit fine bank
phase_buffer      10        long-channel input inverter, ungated tap, gated clock driver
sampler           19        StrongARM and NAND SR latch, input pair with its own threshold mismatch
trim_dac          11        sign switches and five capacitors on the StrongARM outputs, with a dummy bank
deser             84 cells  16 retime and 64 bank flip-flops, 4 clock gates
word_divider      9 cells   Johnson counter on phase 12, one-hot bank selects, word clock retimed on phase 4
================  ========  ===========================================================================

The word clock is retimed on phase 4, half a ring cycle from every bank load, so that the banks are stable around its rising edge. The 64-bit word register of the architecture is the first register of the logic, which samples the banks on that edge.

Block figures
-------------

The block figures come from the block characterisation that the lane bench runs at each corner (scripts/char_ring.py, scripts/char_ctle.py, scripts/char_sampler.py) and from the deser bench (scripts/deser_bench.py). They are schematic figures.

=====================================  ==============================  ========================================
Figure                                 Value                           Run
=====================================  ==============================  ========================================
termination, differential              100.0 ohm                       frontend development bench, tt 25 C
CTLE DC gain, gain at 4 GHz            +0.5 dB, +4.6 dB                frontend AC run, tt 25 C
CTLE power                             1.35 mW                         frontend development bench, tt 25 C
pulse peak at the CTLE output          367 mV                          pulse characterisation, tt 25 C
CTLE eye, PRBS7 through the channel    353 mV, 0.97 UI                 eye run, tt 25 C, 111 bits
CTLE eye at the slow corner            334 mV, 0.97 UI (ss 105 C)      eye run, ss 105 C, 111 bits
                                       399 mV, 0.96 UI (ss -40 C)      eye run, ss -40 C, 111 bits
ring period over bands and codes       403 to 598 ps (tt 25 C)         ring characterisation, tt 25 C
ring range without a gap               1.67 to 2.48 GHz (tt 25 C)      ring characterisation
                                       1.45 to 2.31 GHz (ss 105 C)
fine step per code                     0.09 to 0.12% (tt 25 C)         ring characterisation
                                       0.13 to 0.19% (ss 105 C),
                                       0.23% at the 63 to 64 carry
phase spacing error at the samplers    0.015 ps (tt), 0.05 ps (ss)     ring characterisation, no mismatch
ring drift over 20 C                   0.6% (tt), 1.0% (ss)            ring development bench, -40 to -20 C
sampler decision at 10 mV, 2.1 GHz     33 to 39 ps (tt), 46 to 52 ps   sampler development bench
                                       (ss 105 C)
sampler offset sigma, untrimmed        11.6 mV (16 samplers, seed 1)   offset characterisation, tt 25 C
trim step, range from code 0           3.1 mV, -100 to +92 mV (tt)     offset characterisation
                                       -69 to +64 mV (ff -40 C)
deser order and alignment              0 errors in 192 samples         deser bench at tt and ss 105 C (2 GHz),
                                                                       tt and ff -40 C (2.75 GHz)
bank stability before wclk             195 ps (tt), 169 ps (ss)        deser bench
=====================================  ==============================  ========================================

The eye runs hold the sampler clocks low, so the samplers load the CTLE but do not kick it back. A run with all 16 samplers clocked at 2 GHz moved the tt eye by less than 1 mV.

Lane figures
------------

The lane bench (scripts/rxbench.py, `make lane`) measures the blocks at the corner, trains the logic on the real-number model and runs the whole transistor lane from the transmitter through the channel, pads, termination, CTLE, ring, phase buffers, samplers and deserialiser, with the codes and trims that the logic found and the fine bank driven by the sigma-delta sequence of the final average code. The sample words are read at the rising edges of wclk and passed through the picker RTL in Icarus, which acquires the edge slot on a 1010 preamble. The run uses a 2 ps maximum step and 16 fixed threshold offsets of 15 mV sigma across each sampler pair (seed 1).

=====================================  ==============================  ========================================
Figure                                 Value                           Run
=====================================  ==============================  ========================================
PRBS7 bit errors                       0 in 127 bits                   lane bench, tt 25 C, schematic, CI run
energy per bit, vdd_a                  0.2225 pJ/bit                   lane bench, tt 25 C, schematic, CI run
codes found on the model               band 2, fine 47.625             lane bench, tt 25 C, model, CI run
largest trim residual on the model     3.1 mV                          lane bench, tt 25 C, model, CI run
transient of the transistor lane run   3,314 s                         lane bench, tt 25 C, CI run, eight lanes
                                                                       side by side on 8 cores
=====================================  ==============================  ========================================

"CI run" is the run of .ci/run on a clean clone of commit 82242e1 on 2026-12-20. In the same run the lane passed with 0 errors in 127 bits at tt -40 C (0.2240 pJ/bit), tt 105 C (0.2249), ss -40 C (0.1606), ss 105 C (0.1612) and ss with doubled wire loads (0.1675); the runs at ff -40 C and ff 105 C stopped at 22.275 ns with a time step too small, at the falling edge after PRBS7's run of seven ones (doc/failures.rst). The corner rows stay pending until these runs pass.

A run of 127 bits shows that the lane carries data at that corner, not that its error rate is low.
