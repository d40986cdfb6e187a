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

BLOCK_TABLE

Lane figures
------------

LANE_TABLE
