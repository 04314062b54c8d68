import pytest

from model import prbs


def test_period_is_127():
    bits = prbs.prbs7_bits(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_first_bits_from_all_ones():
    # b[n] = b[n-6] xor b[n-7] worked by hand from seven ones
    assert "".join(map(str, prbs.prbs7_bits(21))) == "000000100000110000101"


def test_other_seed_is_a_shift_of_the_same_sequence():
    reference = "".join(map(str, prbs.prbs7_bits(254)))
    other = "".join(map(str, prbs.prbs7_bits(127, seed=0x01)))
    assert other != reference[:127]
    assert other in reference


def test_byte_packing_is_lsb_first():
    assert prbs.byte_bits(0xB8) == [0, 0, 0, 1, 1, 1, 0, 1]
    assert prbs.byte_bits(0x01) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert prbs.bits_to_bytes([0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]) == [0x40, 0x30]
    assert prbs.prbs7_bytes(2) == [0x40, 0x30]
    data = prbs.prbs7_bytes(18)
    assert prbs.bits_to_bytes(prbs.bytes_to_bits(data)) == data


def test_is_prbs7():
    bits = prbs.prbs7_bits(144, seed=0x35)
    assert prbs.is_prbs7(bits)
    flipped = list(bits)
    flipped[70] ^= 1
    assert not prbs.is_prbs7(flipped)
    assert not prbs.is_prbs7([0] * 144)
    assert not prbs.is_prbs7(list(reversed(prbs.prbs7_bits(144))))


def test_bad_input():
    with pytest.raises(ValueError, match="seed"):
        prbs.prbs7_bits(8, seed=0)
    with pytest.raises(ValueError, match="whole bytes"):
        prbs.bits_to_bytes([1, 0, 1])
