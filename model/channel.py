import argparse

import numpy as np
import scipy.linalg
import skrf

# LINE CONSTANTS, PER METRE
# Four conductors in a row over a ground return: cp, cn, dp, dn, so cn lies
# beside dp. Couplings reach the nearest neighbour only.
LENGTH = 0.20  # m

L_SELF = 353e-9  # H/m
L_PAIR = 53e-9  # cp-cn and dp-dn
L_CROSS = 41.4e-9  # cn-dp
C_GROUND = 95.7e-12  # F/m, each conductor to the return
C_PAIR = 11e-12  # cp-cn and dp-dn
C_CROSS = 5.04e-12  # cn-dp

R_DC = 24.0  # ohm/m, 60 um x 12 um copper
R_SKIN = 0.01572  # ohm/m per root hertz
TAN_DELTA = 0.02

CONDUCTORS = ("cp", "cn", "dp", "dn")
PAIRS = {"clock": (0, 1), "data": (2, 3)}
Z_PORT = 50.0


# MATRICES

def inductance_matrix():
    return np.array([
        [L_SELF, L_PAIR, 0.0, 0.0],
        [L_PAIR, L_SELF, L_CROSS, 0.0],
        [0.0, L_CROSS, L_SELF, L_PAIR],
        [0.0, 0.0, L_PAIR, L_SELF],
    ])


def mutual_capacitances():
    """Mutual (branch) capacitances between conductor pairs, F/m."""
    return {(0, 1): C_PAIR, (1, 2): C_CROSS, (2, 3): C_PAIR}


def capacitance_matrix():
    """Maxwell capacitance matrix: ground plus mutuals on the diagonal."""
    c = np.diag([C_GROUND] * 4)
    for (i, j), cm in mutual_capacitances().items():
        c[i, i] += cm
        c[j, j] += cm
        c[i, j] -= cm
        c[j, i] -= cm
    return c


def skin_impedance(f):
    """Internal impedance of one conductor beyond DC, (1 + j) R_s sqrt(f).

    The reactive half is the internal inductance that goes with the skin
    resistance, so the line stays causal and the ladder can match it.
    """
    return (1 + 1j) * R_SKIN * np.sqrt(f)


def series_impedance(f):
    """Z(f) = R_dc + (1 + j) R_s sqrt(f) + j w L, per metre."""
    w = 2 * np.pi * f
    return (R_DC + skin_impedance(f)) * np.eye(4) + 1j * w * inductance_matrix()


def shunt_admittance(f):
    """Y(f) = G + j w C with G = w C tan(delta), per metre."""
    w = 2 * np.pi * f
    c = capacitance_matrix()
    return w * c * TAN_DELTA + 1j * w * c


# TWO-ENDED LINE

def admittance_parameters(frequencies):
    """8-port Y matrix, ports cp, cn, dp, dn at the near end, then the far end.

    d/dz [V; I] = -[[0, Z], [Y, 0]] [V; I] is integrated over the length with
    a matrix exponential, which stays finite at DC where Y vanishes.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    y = np.empty((frequencies.size, 8, 8), dtype=complex)
    zero = np.zeros((4, 4))
    for k, f in enumerate(frequencies):
        system = -np.block([[zero, series_impedance(f)], [shunt_admittance(f), zero]])
        chain = scipy.linalg.expm(system * LENGTH)
        a, b = chain[:4, :4], chain[:4, 4:]
        c, d = chain[4:, :4], chain[4:, 4:]
        b_inv = np.linalg.inv(b)
        # I1 into the near end, I2 flowing on past the far end
        y[k, :4, :4] = -b_inv @ a
        y[k, :4, 4:] = b_inv
        y[k, 4:, :4] = -c + d @ b_inv @ a
        y[k, 4:, 4:] = -d @ b_inv
    return y


def network(frequencies):
    """Single-ended 8-port S-parameters, 50 ohm reference."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be a non-empty list of finite values of at least 0 Hz")
    s = skrf.network.y2s(admittance_parameters(frequencies), z0=Z_PORT)
    band = skrf.Frequency.from_f(frequencies, unit="Hz")
    names = [f"{name}_near" for name in CONDUCTORS] + [f"{name}_far" for name in CONDUCTORS]
    return skrf.Network(frequency=band, s=s, z0=Z_PORT, name="flex20cm", port_names=names)


def mixed_mode(single_ended):
    """Mixed-mode S matrix with differential ports d0..d3 first.

    skrf pairs consecutive single-ended ports, so d0 is the clock pair near,
    d1 the data pair near, d2 the clock pair far and d3 the data pair far.
    """
    mixed = single_ended.copy()
    mixed.se2gmm(p=4)
    return mixed.s


NEAR = {"clock": 0, "data": 1}
FAR = {"clock": 2, "data": 3}


def sdd21(frequencies, pair="data"):
    _pair(pair)
    s = mixed_mode(network(frequencies))
    return s[:, FAR[pair], NEAR[pair]]


def fext(frequencies):
    """Clock pair near end into data pair far end, differential to differential."""
    s = mixed_mode(network(frequencies))
    return s[:, FAR["data"], NEAR["clock"]]


def db(x):
    return 20 * np.log10(np.abs(x))


# FIGURES

def characteristic_impedance(f=None):
    """Zc = Gamma^-1 Z with Gamma = sqrt(Z Y); lossless (L, C only) when f is None."""
    if f is None:
        l, c = inductance_matrix(), capacitance_matrix()
        return np.linalg.solve(scipy.linalg.sqrtm(l @ c), l)
    z, y = series_impedance(f), shunt_admittance(f)
    return np.linalg.solve(scipy.linalg.sqrtm(z @ y), z)


def _pair(pair):
    if pair not in PAIRS:
        raise ValueError(f"unknown pair {pair!r}, expected one of {sorted(PAIRS)}")
    return PAIRS[pair]


def differential_impedance(pair="data", f=None):
    """Voltage across the pair for +1 A and -1 A forward currents in its lines."""
    u = np.zeros(4)
    p, n = _pair(pair)
    u[p], u[n] = 1.0, -1.0
    return complex(u @ characteristic_impedance(f) @ u)


def differential_delay(pair="data"):
    """Lossless delay of the differential wave over the length."""
    lc = inductance_matrix() @ capacitance_matrix()
    u = np.zeros(4)
    p, n = _pair(pair)
    u[p], u[n] = 1.0, -1.0
    # Rayleigh quotient of LC on the pair's odd excitation
    per_metre = np.sqrt(u @ lc @ u / (u @ u))
    return LENGTH * per_metre


# PULSE RESPONSE

def pulse_response(time_step=1e-12, duration=20e-9, width=1e-9, edge=50e-12,
                   amplitude=1.0, pair="data", victim="data", f_max=40e9):
    """Far-end differential voltage for a differential pulse through 50 ohm.

    Every port is loaded by 50 ohm to the return, so the far pair sees a
    100 ohm differential termination. The source is +amplitude/2 on the
    positive line and -amplitude/2 on the negative one, a trapezoid with
    linear edges of the given 0-100% length and a width measured at 50%.
    With matched ports the far-end wave is V_far = S_far,near Vs / 2.
    """
    points = int(round(duration / time_step))
    spectrum_length = points // 2 + 1
    frequencies = np.fft.rfftfreq(points, time_step)
    keep = frequencies <= f_max
    time = np.arange(points) * time_step

    source = trapezoid(time, width, edge, amplitude)
    source_spectrum = np.fft.rfft(source)

    p, n = _pair(pair)
    vp, vn = _pair(victim)
    s = network(frequencies[keep]).s
    far = 4
    transfer = 0.25 * (s[:, far + vp, p] - s[:, far + vp, n]
                       - s[:, far + vn, p] + s[:, far + vn, n])
    response = np.zeros(spectrum_length, dtype=complex)
    response[keep] = transfer * source_spectrum[keep]
    return time, np.fft.irfft(response, points)


def trapezoid(time, width, edge, amplitude, start=1e-9):
    """Pulse rising from start, flat top, 50% width as given."""
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


# PLOT

def plot(path, f_max=2e9, points=401):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.linspace(f_max / points, f_max, points)
    s = mixed_mode(network(frequencies))
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.plot(frequencies / 1e9, db(s[:, FAR["data"], NEAR["data"]]), label="SDD21 data")
    axis.plot(frequencies / 1e9, db(s[:, FAR["clock"], NEAR["clock"]]), "--", label="SDD21 clock")
    axis.plot(frequencies / 1e9, db(s[:, FAR["data"], NEAR["clock"]]), label="FEXT clock to data")
    axis.axvline(0.5, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_xlim(0, f_max / 1e9)
    axis.set_ylim(-60, 0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("flex20cm, RLGC model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def summary():
    f = np.array([500e6])
    s = mixed_mode(network(f))
    return {
        "sdd21_data_500mhz_db": float(db(s[0, FAR["data"], NEAR["data"]])),
        "sdd21_clock_500mhz_db": float(db(s[0, FAR["clock"], NEAR["clock"]])),
        "fext_500mhz_db": float(db(s[0, FAR["data"], NEAR["clock"]])),
        "next_500mhz_db": float(db(s[0, NEAR["data"], NEAR["clock"]])),
        "zdiff_data_ohm": differential_impedance("data").real,
        "zdiff_clock_ohm": differential_impedance("clock").real,
        "delay_data_s": differential_delay("data"),
        "delay_clock_s": differential_delay("clock"),
    }


def main():
    parser = argparse.ArgumentParser(description="Coupled RLGC flex line, 20 cm")
    parser.add_argument("--plot", metavar="PNG", help="write SDD21 and FEXT to 2 GHz")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot)
    for name, value in summary().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
