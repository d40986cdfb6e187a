Logic status registers
======================

rx_logic holds a small read-only register map for status. The address is
placed on reg_addr and the value appears on reg_rdata one wclk cycle later.
Writes (reg_we, reg_wdata) have no effect, and unused addresses read as zero.

Training order
--------------

After rst_n is released through the two-flop synchroniser, the logic raises
ctle_en, samp_en and cal_short, waits 16 words and runs the offset
calibration. It then drops cal_short and runs the band search, the fine
search, the gain calibration and the phase acquisition before tracking.
locked and data_valid are asserted together when tracking starts. Any
failure stops training, asserts fail and leaves its cause in FAIL_CAUSE.

==============  ====================================================
STATE value     meaning
==============  ====================================================
0               reset
1               power-up wait, cal_short high
2               offset calibration
3               band search to phase acquisition
4               locked
5               failed
==============  ====================================================

==============  ====================================================
CDR_STATE value meaning
==============  ====================================================
0               idle
1               band search
2               fine search
3               gain count at fine 64
4               gain count at fine 0
5               gain division
6               step table
7               phase acquisition
8               tracking
9               failed
==============  ====================================================

Register map
------------

=========  ==========  ======  ===========================================================
address    name        bits    content
=========  ==========  ======  ===========================================================
0x00       STATUS      2:0     STATE
                       3       locked
                       4       fail
                       8:5     CDR_STATE
                       10:9    edge slot e
                       11      idle input
0x01       FAIL_CAUSE  0       a trim ended at -31 or +31, or the trim had no effect
                       1       ring out of range: no band and fine code reach the data rate
                       2       gain calibration: the count at fine 0 was not below the count at fine 64
0x02       BAND        2:0     band output
0x03       FINE        6:0     fine output as driven this word
0x04       AVG_CODE    10:0    running average of the tracking code, 7 integer and 4 fraction bits
0x05       GAIN        8:0     GAIN in codes per phase step per word, 7 fraction bits
0x06       EDGE_SLOT   1:0     edge slot e
0x07       TRIM_FAIL   15:0    one bit per sampler whose trim failed
0x08       COUNT_MID   12:0    transitions over 64 words at fine 64
0x09       COUNT_MAX   12:0    transitions over 64 words at fine 0
0x0A       SEARCH      6:0     fine code kept by the fine search
0x10-0x1F  TRIMk       5:0     trim of sampler k (bit 5 sign, bits 4-0 magnitude)
=========  ==========  ======  ===========================================================

Trim code
---------

The signed trim value is the magnitude when bit 5 is clear and minus the
magnitude when bit 5 is set. The calibration does not assume which sign
makes q more likely to be 1. It first counts ones at +31 and at -31 for each
sampler and takes the direction from the larger count, then picks the sign at
trim 0 and searches the five magnitude bits from the top, 64 decisions
(16 words) per step after a settling time of 6 words. A sampler whose ones
count is equal at +31 and -31, or whose magnitude ends at 31, sets its bit in
TRIM_FAIL.

Data and edge error
-------------------

data[0] is the oldest bit of a word. Bit b of a word is sample 4b + d of the
same sample word, with d = (e + 2) mod 4, so every word carries 16
consecutive bits and the bit order is kept when d wraps. A transition just
before sample e gives K = -1/2 (an early edge), one just after it gives
K = +1/2 (a late edge). A positive edge error raises the fine code, which
slows the ring.

Loop latency
------------

The samples are registered on the wclk edge at which the deserialiser
presents them (edge n). The picker registers the sum of 2K and the
transition count on edge n + 1, and the fine output changes on edge n + 2.
GAIN is the rounded value of 32 / (COUNT_MID - COUNT_MAX), and the step
added to the code is looked up from a 25-entry table of the mean edge error
in sixteenths of a step, filled once after the gain calibration.
