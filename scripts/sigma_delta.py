"""Fine-code sequence of the first-order sigma-delta in rtl/sigma_delta.sv."""

FINE_MAX = 127
CODE_MAX = (FINE_MAX << 4) | 15


def sigma_delta(avg_code_x16, words):
    """Fine codes for `words` words at a held code with 4 fraction bits.

    The residue starts at zero, as it does after reset in the logic, so the
    list matches the logic word for word when the code is held from reset.
    """
    if isinstance(avg_code_x16, bool) or not isinstance(avg_code_x16, int):
        raise TypeError(f"avg_code_x16 must be an int, not {type(avg_code_x16).__name__}")
    if isinstance(words, bool) or not isinstance(words, int):
        raise TypeError(f"words must be an int, not {type(words).__name__}")
    if not 0 <= avg_code_x16 <= CODE_MAX:
        raise ValueError(f"avg_code_x16 {avg_code_x16} is outside 0..{CODE_MAX}")
    if words < 0:
        raise ValueError("words must not be negative")

    whole, fraction = avg_code_x16 >> 4, avg_code_x16 & 15
    residue = 0
    codes = []
    for _ in range(words):
        total = residue + fraction
        codes.append(min(whole + (total >> 4), FINE_MAX))
        residue = total & 15
    return codes
