"""Select lines of the two trim banks for a sign-magnitude trim code, as rtl/trim_decode.sv drives them."""

BITS = 5
SIDES = ("setb", "resetb")
LINES = BITS * len(SIDES)


def whole(value):
    if int(value) != value:
        raise ValueError(f"trim value {value} is not a whole number")
    return int(value)


def field(code):
    """Six-bit sign-magnitude field of a signed code, sign in bit 5."""
    code = whole(code)
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} outside -31..31")
    return (32 if code < 0 else 0) | abs(code)


def signed(value):
    """Signed code of a six-bit field; both zeros give 0."""
    value = whole(value)
    if not 0 <= value <= 63:
        raise ValueError(f"trim field {value} outside 0..63")
    return -(value & 31) if value & 32 else value & 31


def levels(value):
    """Ten select levels of a six-bit field, 1 for high (off).

    The first five are bits 0 to 4 of the bank on setb, the last five those of the bank on
    resetb. The selects are active low: a positive code pulls down its set bits on setb,
    a negative one on resetb.
    """
    code = signed(value)
    side = 0 if code > 0 else 1
    lines = [1] * LINES
    for bit in range(BITS):
        if (abs(code) >> bit) & 1:
            lines[side * BITS + bit] = 0
    return lines


def names(sampler):
    """Lane and bench net names of one sampler's select lines, in the order of levels."""
    return [f"select{sampler}_{side}{bit}" for side in SIDES for bit in range(BITS)]


def sources(sampler, value, vdd, prefix="V"):
    """Static source lines that hold one sampler's selects at a field's levels."""
    return [f"{prefix}{name} {name} 0 {vdd * level:g}" for name, level in zip(names(sampler), levels(value))]
