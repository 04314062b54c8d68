import numpy as np

from model.prbs import byte_bits, prbs7_bytes
from model.responses import UI

ZERO_BITS = 100  # HS-zero ahead of the sync in the model's own burst
PRBS_BYTES = 18
SLOW_BYTES = (0xFF, 0xFF, 0x00, 0x00)


def launch(slots, previous, current, data_phases):
    """Mux launch time of each bit boundary, from its slot parity and direction.

    slots are bit indices in bench time (even slots start on ck500i rises).
    """
    slots = np.asarray(slots)
    rising = np.asarray(current) > np.asarray(previous)
    parity = np.where(slots % 2 == 0, "even", "odd")
    offsets = np.array([data_phases[f"{p}_{'rise' if r else 'fall'}"] for p, r in zip(parity, rising)])
    return slots * UI + offsets


def payload_bits(records=None):
    """Sync, PRBS and slow bits of a burst: the lane's own, or the model's copy of it."""
    if records is None:
        data = [0xB8] + prbs7_bytes(PRBS_BYTES) + list(SLOW_BYTES)
        kinds = ["sync"] + ["prbs"] * PRBS_BYTES + ["slow"] * len(SLOW_BYTES)
        records = list(zip(kinds, data))
    bits, kinds = [], []
    for kind, byte in records:
        bits += byte_bits(byte)
        kinds += [kind] * 8
    return np.array(bits), np.array(kinds)


def edges(bits, data_phases):
    """Launch times and signs of the data transitions of a burst that follows
    ZERO_BITS of HS-zero. Slot 0 is the burst's first bit, on an even slot.
    """
    history = np.concatenate((np.zeros(ZERO_BITS, dtype=int), bits))
    slots = np.arange(history.size) - ZERO_BITS
    previous = np.concatenate(([0], history[:-1]))
    change = history != previous
    times = launch(slots[change], previous[change], history[change], data_phases)
    return times, np.where(history[change] > previous[change], 1.0, -1.0)


def received(step, bits, data_phases, times):
    """Far-end data of the same burst at the given bench times, without crosstalk."""
    times = np.asarray(times, dtype=float)
    wave = np.full(times.shape, -step.final / 2)
    for launched, sign in zip(*edges(bits, data_phases)):
        wave += sign * step(times - launched)
    return wave
