Logic registers
===============

rx_logic holds a register block of 64 addresses on wclk. A write takes place
at the wclk rising edge at which reg_we is high. reg_rdata is registered and
shows the register that was addressed at the previous wclk edge, so a read
in the cycle of a write returns the old value. Unused addresses read as zero,
and writes to read-only addresses are ignored.

Training order
--------------

rst_n clears the logic asynchronously, and its release passes through a
two-flop synchroniser on wclk. The sequencer then raises ctle_en, samp_en
and cal_short and waits 16 words, during which the writable registers can be
set. CTRL.half_rate is sampled when the offset calibration starts. After the
offset calibration, cal_short is dropped and the cdr is started for the band
search, fine search, gain calibration (with the search for the matching
codes of the neighbouring bands) and phase acquisition. The sequencer
follows the cdr step and counts the words of each of its own states, and a
state that outlasts its TIMEOUT register fails with a time-out. Once the cdr
tracks, the delimiter is searched at every bit offset of the picked stream.
locked is high in DELIMITER and DATA, and data_valid is high only in DATA,
on every word at full rate and on the words that complete 16 bits at half
rate.

A failure asserts fail, aborts the cdr with its codes held and leaves the
cause in FAIL_CAUSE. Writing 1 to CTRL.retrain restarts training from the
offset calibration and clears FAIL_CAUSE, from any state after the power-up
wait.

An idle request (the idle pin or CTRL.idle_request) is honoured in every
state after calibration: DELIMITER, DATA, LOST and WAKE. It drops ctle_en
and samp_en and holds the cdr, so band, fine, gain, trims and wclk are kept.
In DELIMITER, DATA and LOST the cdr holds its present code. In WAKE it goes
back to the code, average and band it held before the wake, because the
re-trim may be half done. When the request is released, the enables are
restored and the cdr re-trims from its held code during WAKE (cdr steps 7 to
9), and the delimiter is searched again before DATA. An idle request during
training (OFFSET to ACQUIRE) waits until DELIMITER.

==========  ============  ==============================================================
state       name          outputs and exit
==========  ============  ==============================================================
0           RESET         all enables low; left on the first word after reset
1           POWER_UP      ctle_en, samp_en, cal_short high; 16 words
2           OFFSET        offset calibration with cal_short high; TIMEOUT_OFFSET
3           BAND          cdr step 1; TIMEOUT_BAND
4           FINE          cdr step 2; TIMEOUT_FINE
5           GAIN          cdr steps 3 and 4; TIMEOUT_GAIN
6           ACQUIRE       cdr step 5; TIMEOUT_ACQUIRE
7           DELIMITER     cdr tracking, locked high, delimiter search; TIMEOUT_DELIMITER
8           DATA          locked and data_valid; left on idle, loss of signal or loss of lock
9           IDLE          ctle_en, samp_en low, cdr held; left when the request ends
10          WAKE          cdr steps 7 to 9; TIMEOUT_WAKE
11          LOST          loss of signal: enables on, locked low, ring at its average; left
                          when edges return (to WAKE) or on idle
15          FAILED        fail high; left only by reset or CTRL.retrain
==========  ============  ==============================================================

==========  ==============  ==========================================================
cdr step    name            meaning
==========  ==============  ==========================================================
0           IDLE            waiting for start or wake
1           BAND_SEARCH     edges counted over 16-word windows, band stepped up
2           FINE_SEARCH     binary search of the fine code over 64-word windows
3           GAIN            counts at fine 64 and fine 0
4           MATCH           matching codes of the neighbouring bands, both ways
5           ACQUIRE         edge slot taken from the busiest pair of boundaries
6           TRACK           tracking
7           WAKE_SETTLE     samples ignored for WAKE_SETTLE words
8           WAKE_RETRIM     frequency error measured on the wake preamble and removed
9           WAKE_ACQUIRE    edge slot acquired again
15          FAIL            stopped with a failure flag
==========  ==============  ==========================================================

Register map
------------

All registers are 16 bits wide. Bits not listed read as zero.

=========  =================  ======  ======  ======  ==========================================================
address    name               access  reset   bits    content
=========  =================  ======  ======  ======  ==========================================================
0x00       CTRL               RW      0       0       half_rate, sampled when training starts
                                              1       prbs_enable, runs the pattern checker on data
                                              2       prbs31 (0 selects PRBS7)
                                              3       idle_request, ORed with the idle pin
                                              4       retrain, write 1 to restart from the offset calibration; reads 0
0x01       LOOP               RW      6       2:0     alpha_shift, alpha = 2^-alpha_shift (3 to 7 are used), taken at gain calibration
0x02       WAKE_SETTLE        RW      2       7:0     words of samples ignored after wake
0x03       TIMEOUT_OFFSET     RW      512     15:0    words allowed in OFFSET
0x04       TIMEOUT_BAND       RW      256     15:0    words allowed in BAND
0x05       TIMEOUT_FINE       RW      1536    15:0    words allowed in FINE
0x06       TIMEOUT_GAIN       RW      10240   15:0    words allowed in GAIN, the gain counts and the band matches
0x07       TIMEOUT_ACQUIRE    RW      64      15:0    words allowed in ACQUIRE
0x08       TIMEOUT_DELIMITER  RW      16384   15:0    words allowed in DELIMITER
0x09       TIMEOUT_WAKE       RW      64      15:0    words allowed in WAKE (settle, re-trim, acquire)
0x0A       SIGNAL_WORDS       RW      8       15:0    words without a bit edge that flag loss of signal; 0 turns it off
0x0B       LOCK_WORDS         RW      64      15:0    words of each loss-of-lock window and of a pinned average; 0 turns it off
0x10       STATUS             R       0       3:0     sequencer state
                                              4       locked
                                              5       fail
                                              6       data_valid
                                              7       half rate in use
                                              8       idle requested (pin or CTRL.idle_request)
                                              11:9    edge slot
                                              15:12   cdr step
0x11       FAIL_CAUSE         R       0       0       time-out
                                              1       a trim ended at -31 or +31, or had no effect
                                              2       no band and fine code reach the data rate
                                              3       R_max <= R_mid in the gain calibration
                                              4       no signal: under half the target edges in a band window
                                              5       loss of signal in DELIMITER or DATA
                                              6       loss of lock in DELIMITER or DATA, or a re-trim after a loss of signal timed out
                                              7       band-move landing not clear: a match lands within 16 codes of the opposite move code
                                              11:8    state in which training failed or the signal or lock was lost
0x12       BAND               R       0       2:0     band driven now
0x13       FINE               R       64      6:0     fine code driven now
0x14       AVERAGE            R       1024    10:0    running average code, 4 fraction bits
0x15       GAIN               R       0       8:0     GAIN x128, codes per phase step per word
0x16       EDGE_SLOT          R       0       2:0     edge slot
0x17       OFFSET_FAIL_MASK   R       0       15:0    bit k set when sampler k's trim failed (FAIL_CAUSE bit 1)
0x18       COUNT_MID          R       0       12:0    edges counted at fine 64 in the gain window
0x19       COUNT_MAX          R       0       12:0    edges counted at fine 0 in the gain window
0x1A       SEARCH_RESULT      R       64      6:0     fine code found by the fine search
0x1B       DELIMITER          R       0       3:0     bit offset of the delimiter in its word
                                              4       delimiter found
0x1C       PRBS_STATUS        R       0       0       pattern checker locked
0x1D       PRBS_ERRORS        R       0       15:0    bit errors since the checker locked, saturating
0x1E       MATCH_UP           R       0       6:0     code of band + 1 that matches code 16 of the lock band, rounded
                                              7       MATCH_UP valid (the move up is used)
0x1F       MATCH_DOWN         R       0       6:0     code of band - 1 that matches code 111 of the lock band, rounded
                                              7       MATCH_DOWN valid (the move down is used)
0x20-0x2F  TRIM0-TRIM15       R       0       5:0     trim of sampler k (bit 5 sign, bits 4-0 magnitude)
0x30       RETURN_UP          R       0       6:0     code of the lock band that matches code 111 of band + 1, rounded
                                              7       RETURN_UP valid (the move back from band + 1 is used)
0x31       RETURN_DOWN        R       0       6:0     code of the lock band that matches code 16 of band - 1, rounded
                                              7       RETURN_DOWN valid (the move back from band - 1 is used)
0x32-0x3F                     R       0               read 0
=========  =================  ======  ======  ======  ==========================================================

Time-outs count the words spent in one sequencer state, starting at zero when
the state is entered, and fire when the count reaches the register value.
GAIN lasts 8,712 words at tt on the lane model (two 70-word gain windows and
eight band matches of about 1,070 words each), and fewer where the lock band
is within two bands of either end of the bank. The far end's cold preamble
must cover the sum of the training time-outs and the power-up wait, 12,624
words with the reset values. TIMEOUT_DELIMITER must in turn cover the whole
cold preamble, because the search starts at lock and a lane that locks early
waits for the rest of it. Lock comes earliest at the slow end of the bank,
where only the upward band matches are measured and the ring runs faster than
the data during training.

LOST has no time-out. FAIL_CAUSE bits hold until CTRL.retrain is written,
so bits 5 and 6 stay set after the lane has recovered.

Loss of signal and lock
-----------------------

Both monitors run in DELIMITER and DATA only. Loss of signal is flagged when
SIGNAL_WORDS words in a row hold no bit edge (the picker's median-filtered
edges). The default of 8 words is above the longest run of PRBS31, 31 bits,
which spans at most 2 words at full rate and 4 at half rate. The sequencer
sets FAIL_CAUSE bit 5 and enters LOST. locked and data_valid drop, but fail
stays low, because the lane recovers by itself. ctle_en and samp_en stay high
so that returning edges are seen, and the cdr drives its running average
through the sigma-delta with band, GAIN, trims and band matches kept. Two
words in a row with a bit edge end the wait, so that a lone glitch does not
start a wake. The lane then runs the wake re-trim (WAKE, cdr steps 7 to 9)
and the delimiter search, as after an idle request. The far end is expected
to send its wake preamble and the delimiter when it resumes. The words
between the last edge and the flag (SIGNAL_WORDS plus about 4 words of the
lane and the picker) are still marked valid.

Loss of lock is flagged in two ways. The picker counts the transitions of
every word that fall within a quarter UI of the data sample, at the two
boundaries beside it at full rate (2K = +-3) and the four at half rate
(2K = +-5, +-7). A locked edge sits half a UI from the data sample, so these
boundaries stay nearly empty, while edges that drift through every slot fill
half of them. Loss of lock is flagged when, in two windows of LOCK_WORDS
words in a row, at least 3/8 of the transitions fall there and each window
held at least one transition a word. Two windows are needed because the
first window after a wake can still hold the edges of the re-acquisition.
Loss of lock is also flagged when the running average stays within 6 codes
of either end of the bank (below code 6 or above code 121), where the clamp
stops the code, with no band move left that way, for LOCK_WORDS words in a
row. On loss of lock the sequencer sets FAIL_CAUSE bit 6, drops locked and
data_valid and starts the cdr again from the band search, with the trims
kept. The far end must then send its training preamble again. A WAKE entered
from LOST that outlasts TIMEOUT_WAKE is taken as a loss of lock in the same
way, while a WAKE entered from IDLE that times out fails with a time-out.

Delimiter
---------

The far end sends the 16-bit pattern 0xF0B4, bit 15 first, right after its
1010 preamble. Each picked word is searched together with the previous one
at every start that ends in the present word, so a pattern that straddles two
words is found. The pattern differs in at least two bits from every window
shifted by 1 to 15 bits into the preamble or into a PRBS7 or PRBS31 payload
started from all ones.
On a match, data_valid rises from the next word. DELIMITER[3:0] gives the bit
of the word at which the pattern started, which is also the bit at which the
far end's payload words start in every received word. Words are not
realigned.

Pattern checker
---------------

With CTRL.prbs_enable set, the checker runs on data and data_valid. PRBS7 is
x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, with data[0] as the oldest bit.
While unlocked, the checker loads its 31-bit history from the received bits
every word and locks after 8 consecutive words that follow the recurrence
and are not all zero. From then on its generator runs on its own, and every
bit that differs is counted in PRBS_ERRORS, which restarts from zero at each
lock. Four consecutive words with errors drop the lock, and the checker
seeds itself again from the received data.

Trim code
---------

The signed trim value is the magnitude when bit 5 is clear and minus the
magnitude when bit 5 is set. The calibration does not assume which sign
makes q more likely to be 1. It first counts ones at +31 and at -31 for each
sampler and takes the direction from the larger count, then picks the sign at
trim 0 and searches the five magnitude bits from the top, 64 decisions
(16 words) per step after a settling time of 6 words. A sampler whose ones
count is equal at +31 and -31, or whose magnitude ends at 31, sets its bit in
OFFSET_FAIL_MASK.

The lane takes each trim as ten active-low bank selects on trim_select_n,
bits 10k to 10k+9 for sampler k. A positive value pulls down the selects of
its set magnitude bits on the bank on setb (bits 10k to 10k+4), a negative
value those on the bank on resetb, and a magnitude of 0 selects nothing
with either sign. The selects are decoded from the trim registers without
a clock, so they can glitch only while the calibration changes a trim,
within its settling time.

Data and edge error
-------------------

data[0] is the oldest bit of a word. At full rate bit b of a word is sample
4b + d of the same sample word, with d = (e + 2) mod 4, so every word carries
16 consecutive bits and the bit order is kept when d wraps. At half rate there
are eight samples a bit, d = (e + 4) mod 8, each word carries 8 bits, and
data is completed on every other word. A transition just before sample e
gives K = -1/2 (an early edge), one just after it gives K = +1/2 (a late
edge), up to +-3/2 at full rate and +-7/2 at half rate. A positive edge error
raises the fine code, which slows the ring. The edge slot is taken during
ACQUIRE (16 words) and WAKE_ACQUIRE (3 words) and held otherwise.

Loop gain and latency
---------------------

Gain calibration counts the edges at fine 64 and at fine 0 and sets GAIN,
in codes per phase step per word, from their difference. It then divides
GAIN once by every edge count from 1 to 16 into a table, so tracking takes
the mean edge error of a word as one lookup by the count and one multiply by
the sum of 2K. The code holds 4 fraction bits, stays within 8 codes of its
running average, restarts from the average when the error changes sign, and
drives the fine bank through a first-order sigma-delta.

LOOP resets to 6 (alpha 1/64, GAIN about 0.2 codes). Iterating the tracking
law at the built latency on the block measurements of tt, ss and ff, 1/64
gave the least phase wander at every corner: 7.6 to 7.8 ps rms against 10.1
to 10.6 ps at 1/32, whose integrating law overshoots, and 16.8 to 17.5 ps at
1/128, which no longer follows a 300 ppm offset with 1 ps of ring period
jitter. The figures of each setting are in the datasheet (Loop operating
point). GAIN is computed with the alpha in LOOP when the gain calibration
runs, and that alpha is latched with it for the wake re-trim. A write to
LOOP therefore takes effect at the next calibration (after reset,
CTRL.retrain or a loss of lock) and not before, because a re-trim that
scaled the old GAIN by a new alpha would be off by a factor of 2 for each
step of LOOP.

The samples are registered on the wclk edge at which the deserialiser
presents them (edge n). The picker registers the sum of 2K and the
transition count on edge n + 1, with the table lookup beside it, and the
fine output changes on edge n + 2. Counted from the start of the word whose
samples are judged to the first sample taken with the new code, the loop
latency is 53 UI, or 3.3 words.

Band moves
----------

After the gain calibration the cdr matches every pair of bands that tracking
can cross, which are the pairs within two bands of the lock band b. For each
move it counts the ring against the data over a 256-word window at the move
code that the move leaves (code 16 for a move up, code 111 for a move down)
and searches the band it lands in for the code with the same count. The
search decides its seven bits on 32-word windows, which can leave it a code
off, so the two codes next to its result are counted again on 256-word
windows and the match is interpolated between them, or extrapolated by up to
two codes, to a sixteenth of a code. The sigma-delta averages the fraction in
the same linear way. Each pair is matched in both directions, because on the
curved fine bank the inverse of one direction lands about 3 codes off. The
order is b to b + 1 and back, b + 1 to b + 2 and back, then the same
downwards. An outer pair is matched only where its band exists and the inner
move up or down was found.

In tracking, when the running average comes within 16 codes of either end of
the bank, the band moves one step, and the code and average move by the
difference between the match and the move code of that move.

A match within 4 codes of the move code of its own direction would move on at
once, so it is not used and tracking does not cross that pair. A match less
than 16 codes clear of the opposite move code (above code 95 after a move up,
below code 32 after a move down) would move straight back, and tracking
would toggle between the two bands, so the calibration fails with FAIL_CAUSE
bit 7 in GAIN. The band overlap of the ring must keep every landing of the
matched pairs clear at every corner end.

In the model bench at tt (24 runs, 184 matches, each read against the
period table of the blocks) the matches were within 0.0144% of the period
(0.09 code) without jitter and 0.0163% (0.10 code, 0.036 code rms) with 1 ps
of ring and 2 ps of data jitter, and 0.0202% (0.13 code) at 1.5 and 2 ps.
With 128-word windows one run at 1 ps was 0.038% off, and 512-word windows
would add about 6,100 words to GAIN.

Wake re-trim
------------

After WAKE_SETTLE words the cdr takes the last bit edge of the first word
that holds one as its reference. Over the next 16 words it unwraps the last
edge of each word against the one before, counting 4 samples a bit (8 at half
rate), and sums the unwrapped positions of words 1 to 8 and of words 9 to 16.
The difference of the two sums is 64 times the phase slope in samples a
word, which GAIN scaled back by the alpha latched with it turns into codes.
One sample of difference is then about a quarter of a code. The far end's
wake preamble is 32 words at both rates (512 UI at full rate, 256 UI at half
rate), which holds the settling, the re-trim, its three words of arithmetic
and the acquisition.
The reference word is left out of both sums, so an offset of the reference
(an edge still from the data sent before the preamble, or one taken while the
CTLE settles) cancels. The new code moves the band as tracking does where it
leaves the move codes.
The samples seen by the cdr trail the wake by the picker's two registers. In
the lane the samplers are gated in idle, so the first edges after a wake come
from the preamble and WAKE_SETTLE needs to cover only the settling time. Where
the samplers keep running through idle and the far end's data runs up to the
first preamble bit, WAKE_SETTLE must be 2 or more: with 1 the loop's own bench
re-trims 3.3 codes off.
