import numpy as np

from .waveform import WaveformError

ORDER = 7
DAMAGED = 0.2


def follows(bits):
    """For each bit from the eighth on, whether it equals the XOR of the bits 6 and 7 before it."""
    bits = np.asarray(bits, dtype=int)
    return bits[ORDER:] == bits[1:-6] ^ bits[:-ORDER]


def before(bits, count):
    """The count bits that PRBS7 sends ahead of the given ones."""
    stream = [int(bit) for bit in bits[:ORDER]]
    earlier = []
    for _ in range(count):
        bit = stream[ORDER - 1] ^ stream[0]
        earlier.append(bit)
        stream = [bit, *stream[:ORDER - 1]]
    return np.array(earlier[::-1])


def first_word(words):
    """Index of the first word from which the sent stream is PRBS7 (x^7 + x^6 + 1).

    That word must start from a non-zero state and follow the recurrence to its end, which no
    idle word (zeros or K28.5 characters) does. Every later bit must follow it too, and the word
    before must not be PRBS7 with a few bits wrong, so a damaged stream is refused rather than
    counted short.
    """
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.size == 0:
        raise WaveformError("no words were sent")
    if np.any((words != 0) & (words != 1)):
        raise WaveformError("a sent bit is neither 0 nor 1")
    length = words.shape[1]
    if length <= ORDER:
        raise WaveformError(f"words of {length} bits are too short to tell PRBS7")
    bits = words.reshape(-1)
    good = np.concatenate([np.zeros(ORDER, dtype=bool), follows(bits)])

    for index in range(len(words)):
        start = index * length
        if words[index, :ORDER].any() and good[start + ORDER:start + length].all():
            break
    else:
        raise WaveformError("the sent stream never becomes PRBS7")

    broken = np.nonzero(~good[start + ORDER:])[0]
    if len(broken):
        raise WaveformError(f"the sent stream leaves PRBS7 at bit {start + ORDER + broken[0]} of {len(bits)}")
    if index:
        wrong = int(np.count_nonzero(before(bits[start:], length) != words[index - 1]))
        if wrong <= DAMAGED * length:
            raise WaveformError(f"word {index - 1} is PRBS7 with {wrong} bits wrong")
    return index
