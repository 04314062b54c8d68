import numpy as np

PERIOD = 127
SEED = 0x7F  # all ones, the usual start for x^7 + x^6 + 1


# GENERATOR

def prbs7_bits(count, seed=SEED):
    """PRBS7 bits in time order from a Fibonacci register, new bit = s6 xor s5.

    The register shifts left and the new bit enters at s0, so the bit stream
    obeys b[n] = b[n-6] xor b[n-7].
    """
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def is_prbs7(bits):
    bits = np.asarray(bits, dtype=int)
    if bits.size < 8 or not bits.any():
        return False
    return bool(np.all(bits[7:] == bits[1:-6] ^ bits[:-7]))


# BYTE PACKING (bit 0 of a byte is the earliest bit)

def byte_bits(byte):
    return [(byte >> k) & 1 for k in range(8)]


def bytes_to_bits(data):
    return [bit for byte in data for bit in byte_bits(byte)]


def bits_to_bytes(bits):
    if len(bits) % 8:
        raise ValueError(f"{len(bits)} bits do not fill whole bytes")
    return [sum(bit << k for k, bit in enumerate(bits[i:i + 8]))
            for i in range(0, len(bits), 8)]


def prbs7_bytes(count, seed=SEED):
    return bits_to_bytes(prbs7_bits(8 * count, seed))
