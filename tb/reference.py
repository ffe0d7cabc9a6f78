# 8B/10B TABLES
# Typed from A. X. Widmer and P. A. Franaszek, "A DC-Balanced, Partitioned-Block, 8B/10B
# Transmission Code", IBM Journal of Research and Development 27(5), 1983, its 5B/6B and 3B/4B
# encoding tables and its list of special characters. Codes are written abcdei and fghj with a
# sent first, and each pair gives the RD- form, then the RD+ form.
FIVE_SIX = [
    ("100111", "011000"), ("011101", "100010"), ("101101", "010010"), ("110001", "110001"),
    ("110101", "001010"), ("101001", "101001"), ("011001", "011001"), ("111000", "000111"),
    ("111001", "000110"), ("100101", "100101"), ("010101", "010101"), ("110100", "110100"),
    ("001101", "001101"), ("101100", "101100"), ("011100", "011100"), ("010111", "101000"),
    ("011011", "100100"), ("100011", "100011"), ("010011", "010011"), ("110010", "110010"),
    ("001011", "001011"), ("101010", "101010"), ("011010", "011010"), ("111010", "000101"),
    ("110011", "001100"), ("100110", "100110"), ("010110", "010110"), ("110110", "001001"),
    ("001110", "001110"), ("101110", "010001"), ("011110", "100001"), ("101011", "010100"),
]
K28_SIX = ("001111", "110000")

THREE_FOUR_DATA = [
    ("1011", "0100"), ("1001", "1001"), ("0101", "0101"), ("1100", "0011"),
    ("1101", "0010"), ("1010", "1010"), ("0110", "0110"), ("1110", "0001"),
]
ALTERNATE_SEVEN = ("0111", "1000")
THREE_FOUR_CONTROL = [
    ("1011", "0100"), ("0110", "1001"), ("1010", "0101"), ("1100", "0011"),
    ("1101", "0010"), ("0101", "1010"), ("1001", "0110"), ("0111", "1000"),
]

CONTROL_CHARACTERS = [0x1C, 0x3C, 0x5C, 0x7C, 0x9C, 0xBC, 0xDC, 0xFC, 0xF7, 0xFB, 0xFD, 0xFE]
K28_5 = 0xBC


def _disparity(code):
    return code.count("1") - code.count("0")


def encode(byte, control, disparity):
    """Ten-character code string abcdeifghj and the running disparity after it (-1 or +1)."""
    x = byte & 0x1F
    y = byte >> 5
    column = 0 if disparity < 0 else 1
    if control and byte not in CONTROL_CHARACTERS:
        raise ValueError(f"K.{x}.{y} is not a special character of the code")

    six = K28_SIX[column] if control and x == 28 else FIVE_SIX[x][column]
    if _disparity(six) != 0:
        disparity = -disparity
    column = 0 if disparity < 0 else 1

    if control:
        four = THREE_FOUR_CONTROL[y][column]
    elif y == 7 and ((disparity < 0 and x in (17, 18, 20)) or (disparity > 0 and x in (11, 13, 14))):
        four = ALTERNATE_SEVEN[column]
    else:
        four = THREE_FOUR_DATA[y][column]
    if _disparity(four) != 0:
        disparity = -disparity
    return six + four, disparity


def decoding_table():
    """Every valid code of both disparities mapped to its (byte, control)."""
    table = {}
    for control in (False, True):
        for byte in (CONTROL_CHARACTERS if control else range(256)):
            for disparity in (-1, 1):
                code, _ = encode(byte, control, disparity)
                table[code] = (byte, control)
    return table


def code_rule_breaks(codes, start_disparity=-1):
    """Breaks of the code's disparity and run-length rules in a stream of ten-bit codes.

    Each sub-block must be balanced or carry a disparity of two against the running
    disparity, the running disparity must stay at plus or minus one at every sub-block
    boundary, and no run may exceed five equal bits.
    """
    breaks = []
    disparity = start_disparity
    for index, code in enumerate(codes):
        for block in (code[:6], code[6:]):
            block_disparity = _disparity(block)
            if block_disparity == 0:
                continue
            if abs(block_disparity) != 2 or block_disparity * disparity > 0:
                breaks.append(f"character {index} sub-block {block} at RD {disparity:+d}")
            disparity = -disparity
    stream = "".join(codes)
    run = 1
    for position in range(1, len(stream)):
        run = run + 1 if stream[position] == stream[position - 1] else 1
        if run > 5:
            breaks.append(f"run of {run} at bit {position}")
    return breaks


# PRBS
def prbs_bits(order, count, state=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) as a bit-serial Fibonacci register.

    The register shifts towards its top stage, which is sent, and takes the XOR of its two top
    stages as the new bit. The default start is all ones.
    """
    if order not in (7, 15):
        raise ValueError("only PRBS7 and PRBS15 are generated")
    mask = (1 << order) - 1
    state = mask if state is None else state
    bits = []
    for _ in range(count):
        top = (state >> (order - 1)) & 1
        bits.append(top)
        state = ((state << 1) & mask) | (top ^ ((state >> (order - 2)) & 1))
    return bits


def register_from_bits(order, bits):
    """The register state whose next sent bits are the given first order bits."""
    state = 0
    for bit in bits[:order]:
        state = (state << 1) | bit
    return state


def words_of(bits, width=100):
    """Integers of width bits each, bit 0 the first sent."""
    words = []
    for start in range(0, len(bits) - width + 1, width):
        words.append(sum(bit << k for k, bit in enumerate(bits[start:start + width])))
    return words


def bits_of(value, width):
    return [(value >> k) & 1 for k in range(width)]
