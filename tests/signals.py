# =============================================================================
# signals.py  Generated tank, LO and supply waveforms for tests
# =============================================================================

import numpy as np

FREQ      = 900e6    # Hz
AMPLITUDE = 0.3      # V, differential peak
COMMON    = 0.6      # V, tank common mode
VDD       = 1.2      # V
STEP      = 10e-12   # s


def grid(duration, step=STEP):
    return np.arange(0.0, duration + step / 2, step)


def tank(time, amplitude=AMPLITUDE, freq=FREQ, delay_deg=0.0):
    """Positive and negative tank nodes; amplitude may be an array (envelope)."""
    wave = 0.5 * amplitude * np.sin(2 * np.pi * (freq * time - delay_deg / 360.0))
    return COMMON + wave, COMMON - wave


def logistic(time, final, middle, rise):
    """Envelope growing to final, crossing half of it at middle."""
    return final / (1.0 + np.exp(-(time - middle) / rise))


def square(time, rise_deg, fall_deg=None, freq=FREQ, vdd=VDD, edge=30e-12):
    """Rail-to-rail trapezoid rising through vdd/2 at rise_deg of each period."""
    if fall_deg is None:
        fall_deg = rise_deg + 180.0
    period = 1.0 / freq
    phase = np.mod(time * freq - rise_deg / 360.0, 1.0) * period
    high = np.mod(fall_deg - rise_deg, 360.0) / 360.0 * period
    rising = np.clip((phase + edge / 2) / edge, 0.0, 1.0)
    late = np.clip((period - phase + edge / 2) / edge, 0.0, 1.0)
    falling = np.clip((high - phase) / edge + 0.5, 0.0, 1.0)
    level = np.where(phase < high + edge / 2, falling, 0.0)
    level = np.where(phase > period - edge / 2, 1.0 - late, level)
    level = np.where(phase < edge / 2, rising, level)
    return vdd * level


def lo_set(time, q_deg=90.0, i_minus_deg=180.0, q_minus_deg=None, **options):
    """LO outputs I+, Q+, I-, Q- rising at the given phases after I+."""
    if q_minus_deg is None:
        q_minus_deg = q_deg + 180.0
    return [square(time, phase, **options) for phase in (0.0, q_deg, i_minus_deg, q_minus_deg)]


def write_waves(path, columns):
    """A wrdata file as ngspice writes it after wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=header, comments="")
    return path


def qvco_columns(duration=400e-9, step=20e-12, amplitude=AMPLITUDE, q_amplitude=None, q_deg=90.0,
                 enable=20e-9, supply=1e-3, lo=True, freq=FREQ, lo_q_deg=None):
    """Every column of the whole-QVCO waves.txt, settled unless amplitude is an envelope."""
    time = grid(duration, step)
    if q_amplitude is None:
        q_amplitude = amplitude
    if callable(amplitude):
        amplitude = amplitude(time)
    if callable(q_amplitude):
        q_amplitude = q_amplitude(time)
    ip, in_ = tank(time, amplitude, freq)
    qp, qn = tank(time, q_amplitude, freq, q_deg)
    if lo:
        lo_ip, lo_qp, lo_in, lo_qn = lo_set(time, q_deg if lo_q_deg is None else lo_q_deg, freq=freq)
    else:
        lo_ip = lo_qp = lo_in = lo_qn = np.zeros_like(time)
    en = VDD * np.clip((time - enable) / 100e-12 + 0.5, 0.0, 1.0)
    current = supply * (1.0 + 2.0 * np.sin(2 * np.pi * 2 * freq * time) ** 2)
    return {"time": time, "ip": ip, "in": in_, "qp": qp, "qn": qn, "lo_ip": lo_ip, "lo_in": lo_in,
            "lo_qp": lo_qp, "lo_qn": lo_qn, "en": en, "supply": current}
