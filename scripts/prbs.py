"""PRBS7 pattern, bit alignment and error count."""
import numpy as np

PERIOD = 127


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit state, one bit a step."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be a non-zero 7-bit value")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def _as_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or not np.isin(array, (0, 1)).all():
        raise ValueError("bits must be a flat sequence of 0 and 1")
    return array.astype(np.int8)


def compare(received, sent, first, length, max_lag):
    """Best alignment of sent[first:first+length] within received; errors and lag.

    received[lag + k] is compared with sent[first + k] for every lag in 0..max_lag whose
    window fits, and the lag with the fewest errors is kept.
    """
    received = _as_bits(received)
    sent = _as_bits(sent)
    if length < 7 or first + length > len(sent):
        raise ValueError("the compared window must hold at least 7 bits of what was sent")
    window = sent[first:first + length]
    best = None
    for lag in range(0, max_lag + 1):
        if lag + length > len(received):
            break
        errors = int(np.count_nonzero(received[lag:lag + length] != window))
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise ValueError("too few received bits for the compared window")
    return {"errors": best[0], "bits": length, "lag": best[1]}
