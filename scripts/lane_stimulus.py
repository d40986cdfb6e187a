"""Bits, timing and ring codes of the transistor lane run, shared by its bench and its comparison with the model."""
import numpy as np

from scripts import prbs, sigma_delta

UI_PS = 125.0
WORD_PS = 16 * UI_PS
PREAMBLE_BITS = 48
PRBS_BITS = 136
TAIL_BITS = 24
ACQUIRE_WORDS = 2
SETTLE_WORDS = 1
COMPARED_BITS = 127
FINE_DRIVE_OHM = 1000
FINE_EDGE_PS = 20.0
TX_START_PS = 400.0
FLUSH_PS = 500.0


def sent_bits():
    preamble = np.tile([1, 0], PREAMBLE_BITS // 2)
    tail = np.tile([1, 0], TAIL_BITS // 2)
    return np.concatenate([preamble, prbs.prbs7(PRBS_BITS), tail]).astype(np.int8)


def stop_ps():
    return TX_START_PS + len(sent_bits()) * UI_PS + FLUSH_PS


def fine_codes(training):
    """The fine bank's sigma-delta sequence of the trained code, one code a word of absolute time."""
    return sigma_delta.sigma_delta(training["avg_code_x16"], int(np.ceil(stop_ps() / WORD_PS)) + 1)


def code_switches(training, codes):
    """(ps, band, fine) of every word's code, at the middle of the fine lines' edge; the
    first holds from time 0."""
    band = int(training["band"])
    return [(word * WORD_PS + FINE_EDGE_PS / 2 if word else 0.0, band, int(code))
            for word, code in enumerate(codes)]
