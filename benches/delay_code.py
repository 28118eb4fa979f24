"""Segmented code of the clock delay line: one single unit and fifteen pairs of unit loads.

Setting s holds the single unit for odd s and the pairs 1 to s // 2, so it loads exactly s units, and a
step of one setting removes at most two units. The logic drives the code as delay_therm[15:0], bit 0 the
single unit and bit j pair j.
"""

SETTINGS = 32
CODE_BITS = 16
PINS = tuple(f"delay_therm{bit}" for bit in range(CODE_BITS))


def code_bits(setting):
    """The 16 code bits of one setting, bit 0 first."""
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < SETTINGS:
        raise ValueError(f"delay setting {setting!r} is not an integer from 0 to {SETTINGS - 1}")
    pairs = setting >> 1
    return (setting & 1,) + tuple(int(pair <= pairs) for pair in range(1, CODE_BITS))


def code_word(setting):
    """The code as the integer that delay_therm[15:0] carries."""
    return sum(bit << index for index, bit in enumerate(code_bits(setting)))


def setting_of(bits):
    """The setting that a code holds, bits listed from bit 0; a code that no setting gives is refused."""
    bits = tuple(int(bit) for bit in bits)
    if len(bits) != CODE_BITS or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a delay code has {CODE_BITS} bits of 0 or 1, not {bits}")
    setting = bits[0] + 2 * sum(bits[1:])
    if code_bits(setting) != bits:
        raise ValueError(f"{bits} is not a segmented delay code")
    return setting


def levels(setting):
    """Level of each code pin for one static setting."""
    return dict(zip(PINS, code_bits(setting)))
