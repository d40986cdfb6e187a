"""Bench transmitter: NRZ bits as a PWL source with linear edges."""
import numpy as np

SWING_V = 0.2
EDGE_PS = 20.0
UI_PS = 125.0


def pwl_points(bits, start_ps=100.0, ui_ps=UI_PS, edge_ps=EDGE_PS, swing_v=SWING_V):
    """Corner points (ps, V) of one side's open-circuit voltage; the other side is its negative.

    Behind 50 ohm a side swings +-swing_v open circuit, which is 400 mVppd across a matched
    100 ohm load for the default swing. The source idles at 0 V until start_ps, because the
    line is ac coupled and its operating point must not store the first bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty flat sequence of 0 and 1")
    if not 0 < edge_ps < ui_ps:
        raise ValueError("the edge must be shorter than a unit interval")
    if start_ps <= 0:
        raise ValueError("the first bit must start after the operating point")
    level = np.where(bits == 1, swing_v, -swing_v)
    points = [(0.0, 0.0), (start_ps, 0.0), (start_ps + edge_ps, level[0])]
    for index in range(1, bits.size):
        if level[index] != level[index - 1]:
            edge = start_ps + index * ui_ps
            points.append((edge, level[index - 1]))
            points.append((edge + edge_ps, level[index]))
    return points


def pwl_text(points):
    return " ".join(f"{time:.3f}p {value:.4f}" for time, value in points)


def far_end(points):
    """Deck lines from the transmitter through both pads and the channel to rxp and rxn."""
    negative = [(time_ps, -value) for time_ps, value in points]
    return [f"vtxp txp_src 0 pwl({pwl_text(points)})",
            f"vtxn txn_src 0 pwl({pwl_text(negative)})",
            "rtxp txp_src txp 50",
            "rtxn txn_src txn 50",
            "xpadtp txp pad",
            "xpadtn txn pad",
            "xchannel txp txn rxp rxn channel",
            "xpadrp rxp pad",
            "xpadrn rxn pad"]
