# =============================================================================
# test_blocks.py  Known answers and refusals of the block bench figures
# =============================================================================

import numpy as np
import pytest

from gumtank import blocks
from gumtank.measure import MeasureError, NoFigure, SupplySignError
from signals import square, write_waves

FREQ  = 900e6
OMEGA = 2 * np.pi * FREQ
VDD   = 1.2


def run(folder, bench, capsys, vdd=VDD):
    code = blocks.main([bench, str(folder), "--vdd", str(vdd)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, err


# -----------------------------------------------------------------------------
# Fundamental of a large-signal drive
# -----------------------------------------------------------------------------
def drive_grid():
    """The band bank and varactor grid: 2 ps from four cycles, 4445 points."""
    return 4.4444e-9 + 2e-12 * np.arange(4445)


def pin(time, cap, resistance, peak=0.6, third=0.05, leak=1e-5):
    """Pin voltage with a third harmonic, and the current of cap parallel to resistance."""
    voltage = peak * np.sin(OMEGA * time) + third * np.sin(3 * OMEGA * time + 0.3)
    slope = peak * OMEGA * np.cos(OMEGA * time) + 3 * third * OMEGA * np.cos(3 * OMEGA * time + 0.3)
    return voltage, cap * slope + voltage / resistance + leak


def test_fundamental_phase_and_size():
    time = drive_grid()
    signal = 0.3 * np.cos(OMEGA * time + 0.4) + 0.1 * np.cos(2 * OMEGA * time) + 0.7
    assert blocks.fundamental(time, signal, FREQ) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-6)
    assert blocks.fundamental(time, -signal, FREQ) == pytest.approx(-0.3 * np.exp(0.4j), abs=1e-6)


@pytest.mark.parametrize("cap, resistance", [(136.7e-15, 40e3), (925.4e-15, 1.4e3)])
def test_admittance_known(cap, resistance):
    time = drive_grid()
    value = blocks.admittance(time, *pin(time, cap, resistance), FREQ)
    assert blocks.capacitance_ff(value, FREQ) == pytest.approx(cap * 1e15, rel=1e-5)
    assert blocks.quality(value) == pytest.approx(OMEGA * resistance * cap, rel=1e-5)


def test_admittance_current_swapped():
    time = drive_grid()
    voltage, current = pin(time, 500e-15, 10e3)
    value = blocks.admittance(time, voltage, -current, FREQ)
    assert blocks.capacitance_ff(value, FREQ) == pytest.approx(-500.0, rel=1e-5)


def test_admittance_whole_cycles_only():
    # A mean over every sample of a record that is not whole cycles, as the
    # decks took it, reads 136.76 fF here instead of 136.70.
    time = drive_grid()
    voltage, current = pin(time, 136.7e-15, 40e3, third=0.0, leak=0.0)
    value = blocks.admittance(time, voltage, current, FREQ)
    assert blocks.capacitance_ff(value, FREQ) == pytest.approx(136.7, abs=0.002)


def ramp_pin(time, start_cap, end_cap, resistance=20e3, peak=0.3):
    """Pin voltage and current of a capacitance that moves linearly over the record."""
    cap = start_cap + (end_cap - start_cap) * (time - time[0]) / (time[-1] - time[0])
    voltage = peak * np.sin(OMEGA * time)
    return voltage, cap * peak * OMEGA * np.cos(OMEGA * time) + voltage / resistance, cap


def test_cycle_admittances_known():
    time = drive_grid()
    values = blocks.cycle_admittances(time, *pin(time, 424.8e-15, 5e3), FREQ)
    assert len(values) == 7
    for value in values:
        assert blocks.capacitance_ff(value, FREQ) == pytest.approx(424.8, rel=1e-4)
        assert value.real == pytest.approx(1 / 5e3, rel=1e-3)


@pytest.mark.parametrize("start_cap, end_cap", [(423.05e-15, 425.99e-15), (425.99e-15, 423.05e-15)])
def test_cycle_spread_of_moving_capacitance(start_cap, end_cap):
    # Each cycle reads the capacitance near its middle, so seven cycles span
    # six periods of the ramp.
    time = drive_grid()
    voltage, current, cap = ramp_pin(time, start_cap, end_cap)
    caps = [blocks.capacitance_ff(value, FREQ) for value in blocks.cycle_admittances(time, voltage, current, FREQ)]
    assert (caps[-1] - caps[0]) * (end_cap - start_cap) > 0
    period = 1 / FREQ
    middles = time[-1] - period * (np.arange(7)[::-1] + 0.5)
    expected = np.interp(middles, time, cap) * 1e15
    assert caps == pytest.approx(expected, abs=0.02)
    assert blocks.spread_pct(caps) == pytest.approx(abs(expected[-1] - expected[0]) / np.mean(expected) * 100,
                                                    abs=0.005)


def test_cycle_admittances_need_two_cycles():
    time = 4.4444e-9 + 2e-12 * np.arange(800)
    with pytest.raises(NoFigure, match="fewer than two"):
        blocks.cycle_admittances(time, *pin(time, 424.8e-15, 5e3), FREQ)


@pytest.mark.parametrize("values, expected", [([398.0, 402.0, 400.0], 1.0), ([402.0, 398.0, 400.0], 1.0)])
def test_spread_pct_known(values, expected):
    assert blocks.spread_pct(values) == pytest.approx(expected)


def test_spread_pct_refused():
    with pytest.raises(MeasureError):
        blocks.spread_pct([400.0])
    with pytest.raises(MeasureError):
        blocks.spread_pct([400.0, float("nan")])
    with pytest.raises(MeasureError, match="not positive"):
        blocks.spread_pct([-400.0, -404.0])


def test_fundamental_short_record():
    time = 2e-12 * np.arange(400)
    with pytest.raises(NoFigure, match="no whole cycle"):
        blocks.fundamental(time, np.sin(OMEGA * time), FREQ)


def test_fundamental_coarse_grid():
    time = 100e-12 * np.arange(100)
    with pytest.raises(NoFigure, match="a cycle needed"):
        blocks.fundamental(time, np.sin(OMEGA * time), FREQ)


def test_fundamental_refuses_nan():
    time = drive_grid()
    signal = np.sin(OMEGA * time)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        blocks.fundamental(time, signal, FREQ)


def test_admittance_without_voltage():
    time = drive_grid()
    with pytest.raises(NoFigure, match="no voltage"):
        blocks.admittance(time, np.zeros_like(time), np.sin(OMEGA * time), FREQ)


def test_quality_without_loss():
    with pytest.raises(MeasureError, match="no conductance"):
        blocks.quality(1j * 1e-3)


@pytest.mark.parametrize("values, expected", [
    ([300.0, 310.0, 312.0, 330.0], 2.0),
    ([300.0, 302.0, 320.0, 330.0], 2.0),
    ([300.0, 320.0, 318.5, 330.0], -1.5),
])
def test_smallest_step(values, expected):
    assert blocks.smallest_step(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[23.0, 31.0, 41.5], [41.5, 31.0, 23.0]])
def test_smallest_both_orders(values):
    assert blocks.smallest(values) == 23.0


def test_steps_need_two_finite_values():
    with pytest.raises(MeasureError):
        blocks.smallest_step([300.0])
    with pytest.raises(MeasureError):
        blocks.smallest_step([300.0, float("nan")])
    with pytest.raises(MeasureError):
        blocks.smallest([])


@pytest.mark.parametrize("moves, expected", [
    ({8: -1.0, 12: 1.5}, 1.5 / 52.6),
    ({8: 1.5, 12: -1.0}, 1.5 / 52.6),
    ({3: -0.5}, 0.5 / 52.6),
])
def test_band_steps(moves, expected):
    caps = [136.7 + 52.6 * code + moves.get(code, 0.0) for code in range(16)]
    lsb, error = blocks.band_steps(caps)
    assert lsb == pytest.approx(52.6, abs=1e-9)
    assert error == pytest.approx(expected, abs=1e-9)


def test_band_steps_refused():
    with pytest.raises(MeasureError, match="does not rise"):
        blocks.band_steps([925.4 - 52.6 * code for code in range(16)])
    with pytest.raises(MeasureError):
        blocks.band_steps([136.7, 189.3])
    with pytest.raises(MeasureError):
        blocks.band_steps([136.7, float("nan"), 241.8])


# -----------------------------------------------------------------------------
# Band bank and varactor benches
# -----------------------------------------------------------------------------
BANK_CAPS = [136.7 + 52.6 * code + {8: -1.0, 12: 1.5}.get(code, 0.0) for code in range(16)]
BANK_QS = [31.1, 40.5, 49.6, 57.1, 65.3, 71.5, 78.0, 83.1, 89.9, 38.0, 99.1, 102.7, 107.8, 110.9, 114.8, 117.4]
BANK_LARGE = {0: (40e3, 1.02), 8: (3.2e3, 0.99), 15: (1.4e3, 1.0)}


def write_small(folder, scale, name, caps, qs):
    """An AC sweep at the drive frequency as the decks write small.txt."""
    susceptance = OMEGA * np.array(caps) * 1e-15
    write_waves(folder / "small.txt", {name: np.array(scale, dtype=float), "conductance": susceptance / np.array(qs),
                                       "susceptance": susceptance})


def bank_folder(folder, large=BANK_LARGE, codes=range(16)):
    write_small(folder, codes, "code", [BANK_CAPS[code] for code in codes], [BANK_QS[code] for code in codes])
    time = drive_grid()
    columns = {"time": time}
    for code, (resistance, ratio) in large.items():
        columns[f"vdiff_code{code}"], columns[f"ipin_code{code}"] = pin(time, BANK_CAPS[code] * ratio * 1e-15,
                                                                        resistance)
    write_waves(folder / "waves.txt", columns)
    return folder


def test_band_bank_known(tmp_path, capsys):
    code, figures, err = run(bank_folder(tmp_path), "band_bank", capsys)
    assert code == 0, err
    for band in range(16):
        assert figures[f"cap_ff_code{band}"][0] == pytest.approx(BANK_CAPS[band], rel=1e-5)
        assert figures[f"q_code{band}"][0] == pytest.approx(BANK_QS[band], rel=1e-5)
    assert figures["lsb_ff"][0] == pytest.approx(52.6, rel=1e-5)
    assert figures["step_error_lsb"][0] == pytest.approx(1.5 / 52.6, rel=1e-4)
    assert figures["step_7_8_ff"][0] == pytest.approx(51.6, rel=1e-5)
    assert figures["step_7_8_error_lsb"][0] == pytest.approx(-1.0 / 52.6, rel=1e-4)
    assert figures["q_min_on"][0] == pytest.approx(38.0, rel=1e-5)
    assert figures["rp_kohm_code0"][0] == pytest.approx(31.1 / (OMEGA * 136.7e-15) / 1e3, rel=1e-5)
    for band, (resistance, ratio) in BANK_LARGE.items():
        cap = BANK_CAPS[band] * ratio
        assert figures[f"cap_large_ff_code{band}"][0] == pytest.approx(cap, rel=2e-5)
        assert figures[f"q_large_code{band}"][0] == pytest.approx(OMEGA * resistance * cap * 1e-15, rel=2e-5)
        assert figures[f"cap_large_shift_pct_code{band}"][0] == pytest.approx((ratio - 1) * 100, abs=0.002)


def test_band_bank_missing_code(tmp_path, capsys):
    large = dict(BANK_LARGE)
    del large[15]
    code, figures, err = run(bank_folder(tmp_path, large), "band_bank", capsys)
    assert code == 2
    assert figures == {}
    assert "no column vdiff_code15" in err


def test_band_bank_short_sweep(tmp_path, capsys):
    code, figures, err = run(bank_folder(tmp_path, codes=range(15)), "band_bank", capsys)
    assert code == 2
    assert figures == {}
    assert "15 points, at least 16 needed" in err


def test_band_bank_without_small_signal(tmp_path, capsys):
    bank_folder(tmp_path)
    (tmp_path / "small.txt").unlink()
    code, figures, err = run(tmp_path, "band_bank", capsys)
    assert code == 2
    assert figures == {}
    assert "small.txt: no such file" in err


VARACTOR_SMALL_CAPS = [329.2 + 11.5 * index for index in range(17)]
VARACTOR_SMALL_CAPS[9] = VARACTOR_SMALL_CAPS[8] + 0.4
VARACTOR_SMALL_QS = [23.0 + 1.1 * index for index in range(17)]
VARACTOR_SMALL_QS[5] = 22.5
VARACTOR_CAPS = {300: [329.3, 350.0, 375.0, 410.0, 441.3, 470.0, 490.0, 500.0, 510.3],
                 600: [330.1, 340.0, 360.0, 390.0, 424.8, 460.0, 485.0, 509.3, 509.3 + 4.7]}
VARACTOR_QS = {300: [23.0, 25.0, 28.0, 30.0, 31.0, 35.0, 38.0, 40.0, 41.5],
               600: [41.3, 38.0, 35.0, 30.0, 29.7, 28.0, 26.0, 24.0, 22.9]}


def varactor_folder(folder, caps=VARACTOR_CAPS, qs=VARACTOR_QS, moving=None):
    """moving: a point (swing, tune) whose capacitance ramps from 0.7% low to its value over the record."""
    write_small(folder, np.arange(200, 1001, 50) / 1e3, "vtune_v", VARACTOR_SMALL_CAPS, VARACTOR_SMALL_QS)
    time = drive_grid()
    columns = {"time": time}
    for swing in blocks.SWINGS_MV:
        for index, tune in enumerate(blocks.TUNES_MV):
            cap = caps[swing][index] * 1e-15
            resistance = qs[swing][index] / (OMEGA * cap)
            name = f"{swing}_{tune}"
            if (swing, tune) == moving:
                columns[f"vdiff_{name}"], columns[f"ipin_{name}"], _ = ramp_pin(time, cap * 0.993, cap, resistance,
                                                                                peak=swing / 1e3)
            else:
                columns[f"vdiff_{name}"], columns[f"ipin_{name}"] = pin(time, cap, resistance, peak=swing / 1e3)
    write_waves(folder / "waves.txt", columns)
    return folder


def test_varactor_known(tmp_path, capsys):
    code, figures, err = run(varactor_folder(tmp_path), "varactor", capsys)
    assert code == 0, err
    expected = {"cap_ff_vtune_0v2": 329.2, "cap_ff_vtune_0v6": 421.2, "cap_ff_vtune_1v0": 513.2,
                "cap_range_ff": 184.0, "q_vtune_0v2": 23.0, "q_vtune_0v6": 31.8, "q_vtune_1v0": 40.6,
                "q_min": 22.5, "cap_step_min_ff": 0.4,
                "cap_300mv_ff_vtune_0v2": 329.3, "cap_300mv_ff_vtune_0v6": 441.3, "cap_300mv_ff_vtune_1v0": 510.3,
                "cap_300mv_range_ff": 181.0, "cap_300mv_step_min_ff": 10.0, "q_300mv_min": 23.0,
                "cap_600mv_ff_vtune_0v2": 330.1, "cap_600mv_ff_vtune_0v6": 424.8, "cap_600mv_ff_vtune_1v0": 514.0,
                "cap_600mv_range_ff": 183.9, "cap_600mv_step_min_ff": 4.7, "q_600mv_min": 22.9,
                "cap_300mv_drift_pct": 0.0, "cap_600mv_drift_pct": 0.0, "cap_read_drift_pct": 0.0}
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name][0] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("moving, other", [((600, 600), 300), ((300, 200), 600)])
def test_varactor_moving_read(tmp_path, capsys, moving, other):
    # The ramp covers 0.7% over the 7.999 periods of the record, and the first
    # and last cycle middles are six periods apart, against a mean 0.35% low.
    code, figures, err = run(varactor_folder(tmp_path, moving=moving), "varactor", capsys)
    assert code == 0, err
    assert figures["cap_read_drift_pct"][0] == pytest.approx(0.7 * 6 / 7.999 / 0.9965, abs=0.005)
    assert figures[f"cap_{moving[0]}mv_drift_pct"][0] == figures["cap_read_drift_pct"][0]
    assert figures[f"cap_{other}mv_drift_pct"][0] < 1e-3


def test_varactor_falling_step(tmp_path, capsys):
    caps = dict(VARACTOR_CAPS)
    caps[300] = [329.3, 350.0, 348.5, 410.0, 441.3, 470.0, 490.0, 500.0, 510.3]
    code, figures, err = run(varactor_folder(tmp_path, caps=caps), "varactor", capsys)
    assert code == 0, err
    assert figures["cap_300mv_step_min_ff"][0] == pytest.approx(-1.5, abs=0.01)


# -----------------------------------------------------------------------------
# Detector reads, ripple and settling
# -----------------------------------------------------------------------------
TAU = 10e-9


def test_settle_time_known():
    time = np.arange(0, 200e-9, 50e-12)
    for before, final in ((0.0, 0.3), (0.33, 0.297), (0.2, 0.45)):
        signal = np.where(time < 20e-9, before, final + (before - final) * np.exp(-(time - 20e-9) / TAU))
        expected = TAU * np.log(abs(before - final) / (0.01 * final))
        assert blocks.settle_time(time, signal, 20e-9, 190e-9, final) == pytest.approx(expected, abs=60e-12)


def test_settle_time_inside_band():
    time = np.arange(0, 200e-9, 50e-12)
    assert blocks.settle_time(time, np.full_like(time, 0.3015), 20e-9, 190e-9, 0.3) == 0.0


def test_settle_time_never_settles():
    time = np.arange(0, 200e-9, 50e-12)
    signal = 0.3 * (1 - np.exp(-time / 100e-9))
    with pytest.raises(NoFigure, match="still outside"):
        blocks.settle_time(time, signal, 0.0, 190e-9, 0.3)


def test_settle_time_refuses_nan():
    time = np.arange(0, 200e-9, 50e-12)
    signal = np.full_like(time, 0.3)
    signal[50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        blocks.settle_time(time, signal, 0.0, 190e-9, 0.3)


def test_extremes_and_peak_to_peak():
    time = np.arange(0, 20e-9, 10e-12)
    signal = 0.2 + 0.5e-3 * np.sin(OMEGA * time)
    top, bottom = blocks.extremes(time, signal, 10e-9, 12.2e-9)
    assert top == pytest.approx(0.2005, abs=1e-7)
    assert bottom == pytest.approx(0.1995, abs=1e-7)
    assert blocks.peak_to_peak(time, signal, 10e-9, 12.2e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(NoFigure, match="outside the record"):
        blocks.peak_to_peak(time, signal, 19e-9, 21e-9)


def test_error_pct():
    assert blocks.error_pct(0.303, 0.3) == pytest.approx(1.0)
    assert blocks.error_pct(0.297, 0.3) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        blocks.error_pct(0.3, 0.0)


# AMP levels in the order of the deck's drive, with their starts
SCHEDULE = [(20e-9, 0.3), (500e-9, 0.33), (700e-9, 0.297), (900e-9, 0.2), (1100e-9, 0.45),
            (1300e-9, 0.6), (1500e-9, 0.66), (1700e-9, 0.594), (1900e-9, 0.6534)]
GAIN, OFFSET, RIPPLE = 1.01, 0.002, 0.2e-3


def detector_columns(tau=TAU, supply_sign=1.0):
    """AMP settling to GAIN*level + OFFSET at each step with a carrier ripple."""
    time = np.arange(0, 2100e-9 + 1e-12, 50e-12)
    amp = np.zeros_like(time)
    previous = 0.0
    for index, (start, level) in enumerate(SCHEDULE):
        end = SCHEDULE[index + 1][0] if index + 1 < len(SCHEDULE) else np.inf
        final = GAIN * level + OFFSET
        inside = (time >= start) & (time < end)
        amp[inside] = final + (previous - final) * np.exp(-(time[inside] - start) / tau)
        previous = final
    amp += RIPPLE * np.sin(OMEGA * time)
    supply = supply_sign * np.where(time < 20e-9, 4e-9, 23e-6)
    nb = np.where(time < 20e-9, 0.0, 0.275 * (1 - np.exp(-(time - 20e-9) / 15e-9)))
    vbias = np.where(time < 20e-9, 0.0, 0.49 * (1 - np.exp(-(time - 20e-9) / 20e-9)))
    return {"time": time, "amp": amp, "supply": supply, "nb": nb, "vbias": vbias}


def expected_settle(name):
    """Settling in ns of a level of SCHEDULE, the 1% band taken about its final value."""
    levels = [GAIN * level + OFFSET for _, level in SCHEDULE]
    index = [f"{level * 1e3:.0f}" for _, level in SCHEDULE].index(name)
    before = levels[index - 1] if index else 0.0
    return TAU * np.log(abs(before - levels[index]) / (0.01 * levels[index])) * 1e9


def admittance_of(cap, resistance):
    return 1 / resistance + 1j * OMEGA * cap


def detector_folder(folder, load_q=(8.9e-15, 272e3), **options):
    write_waves(folder / "waves.txt", detector_columns(**options))
    value_i, value_q = admittance_of(9.3e-15, 250e3), admittance_of(*load_q)
    write_waves(folder / "load.txt", {"frequency": np.array([FREQ]),
                                      "conductance_i": np.array([value_i.real]),
                                      "susceptance_i": np.array([value_i.imag]),
                                      "conductance_q": np.array([value_q.real]),
                                      "susceptance_q": np.array([value_q.imag])})
    return folder


def test_amp_detect_known(tmp_path, capsys):
    code, figures, err = run(detector_folder(tmp_path), "amp_detect", capsys)
    assert code == 0, err
    assert figures["cin_ff"][0] == pytest.approx(9.3, rel=1e-5)
    assert figures["rin_kohm"][0] == pytest.approx(250.0, rel=1e-5)
    assert figures["cin_q_ff"][0] == pytest.approx(8.9, rel=1e-5)
    assert figures["rin_q_kohm"][0] == pytest.approx(272.0, rel=1e-5)
    assert figures["idle_na"][0] == pytest.approx(4.0, rel=1e-3)
    assert figures["supply_ua"][0] == pytest.approx(23.0, rel=1e-4)
    for _, level in SCHEDULE:
        name = f"{level * 1e3:.0f}"
        assert figures[f"err{name}_pct"][0] == pytest.approx((GAIN - 1 + OFFSET / level) * 100, abs=2e-3), name
    for name in ("200", "660"):
        assert figures[f"ripple{name}_mv"][0] == pytest.approx(2 * RIPPLE * 1e3, rel=0.02)

    # the ripple moves each last crossing of the band by under a nanosecond
    for figure, name in (("settle_enable_ns", "300"), ("settle_up_ns", "330"), ("settle_down_ns", "297"),
                         ("settle_down_high_ns", "594"), ("settle_up_high_ns", "653"),
                         ("settle_to200_ns", "200"), ("settle_to450_ns", "450"),
                         ("settle_to600_ns", "600"), ("settle_to660_ns", "660")):
        assert figures[figure][0] == pytest.approx(expected_settle(name), abs=1.0), figure
    assert figures["ref_settle_ns"][0] == pytest.approx(15 * np.log(100), abs=0.1)
    assert figures["bias_settle_ns"][0] == pytest.approx(20 * np.log(100), abs=0.1)


def test_amp_detect_too_slow(tmp_path, capsys):
    code, figures, err = run(detector_folder(tmp_path, tau=1e-6), "amp_detect", capsys)
    assert code == 2
    assert "settle_enable_ns" not in figures
    assert "still outside" in err


def test_amp_detect_supply_sign(tmp_path, capsys):
    code, figures, err = run(detector_folder(tmp_path, supply_sign=-1.0), "amp_detect", capsys)
    assert code == 2
    assert "supply_ua" not in figures
    assert "swapped sign" in err


def test_amp_detect_negative_load(tmp_path, capsys):
    code, figures, err = run(detector_folder(tmp_path, load_q=(8.9e-15, -272e3)), "amp_detect", capsys)
    assert code == 2
    assert "cin_q_ff" not in figures
    assert "not positive" in err


def test_amp_detect_without_load(tmp_path, capsys):
    detector_folder(tmp_path)
    (tmp_path / "load.txt").unlink()
    code, figures, err = run(tmp_path, "amp_detect", capsys)
    assert code == 2
    assert figures == {}
    assert "load.txt: no such file" in err


# -----------------------------------------------------------------------------
# Loop gain by double injection
# -----------------------------------------------------------------------------
LOOP_FREQ = np.logspace(4, 10, 241)


def amplifier(freq, gain=2000.0, first=3e3, second=20e6):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def ratios(freq, forward):
    """Injection ratios of a loop of forward gain into the tester load through 2 kohm.

    With source impedance Zs and load Zl at the break, the voltage ratio is
    A + Zs/Zl and the current ratio (A + 1) Zl/Zs, while the loop gain is
    A Zl/(Zs + Zl).
    """
    load = 1 / (1 / 1e6 + 2j * np.pi * freq * 10e-12)
    source = 2e3
    return forward + source / load, (forward + 1) * load / source, forward * load / (source + load)


def margins(freq, loop):
    """DC gain, unity-gain frequency and phase margin of a loop from a dense sweep."""
    dense = np.logspace(np.log10(freq[0]), np.log10(freq[-1]), 400001)
    values = np.interp(np.log(dense), np.log(freq), np.log(np.abs(loop)))
    phase = np.interp(np.log(dense), np.log(freq), np.unwrap(np.angle(loop)))
    unity = np.argmax(values < 0)
    return 20 * np.log10(abs(loop[0])), dense[unity], 180 + np.degrees(phase[unity])


def test_loop_gain_known():
    freq = np.logspace(4, 10, 4001)
    tv, ti, loop = ratios(freq, amplifier(freq))
    assert blocks.loop_gain(tv, ti) == pytest.approx(loop, rel=1e-9)
    dc_gain, unity, margin = blocks.loop_margins(freq, loop)
    expected_gain, expected_unity, expected_margin = margins(freq, loop)
    assert dc_gain == pytest.approx(expected_gain, abs=1e-6)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


@pytest.mark.parametrize("second", [20e6, 4e6])
def test_loop_margins_on_bench_grid(second):
    tv, ti, loop = ratios(LOOP_FREQ, amplifier(LOOP_FREQ, second=second))
    dc_gain, unity, margin = blocks.loop_margins(LOOP_FREQ, blocks.loop_gain(tv, ti))
    dense = np.logspace(4, 10, 600001)
    exact = amplifier(dense, second=second) / (1 + 2e3 * (1 / 1e6 + 2j * np.pi * dense * 10e-12))
    crossing = np.argmax(np.abs(exact) < 1)
    assert unity == pytest.approx(dense[crossing], rel=0.01)
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[crossing])), abs=0.5)
    assert dc_gain == pytest.approx(20 * np.log10(abs(exact[0])), abs=0.01)


def test_loop_margins_lower_with_closer_pole():
    # the two cases above must not pass on equal margins
    first = blocks.loop_margins(LOOP_FREQ, ratios(LOOP_FREQ, amplifier(LOOP_FREQ))[2])[2]
    second = blocks.loop_margins(LOOP_FREQ, ratios(LOOP_FREQ, amplifier(LOOP_FREQ, second=4e6))[2])[2]
    assert first > second + 10


def test_loop_positive_feedback_has_no_margin():
    tv, ti, loop = ratios(LOOP_FREQ, -amplifier(LOOP_FREQ))
    _, _, margin = blocks.loop_margins(LOOP_FREQ, blocks.loop_gain(tv, ti))
    assert margin < 0


def test_loop_under_unity_gives_no_figure():
    tv, ti, _ = ratios(LOOP_FREQ, amplifier(LOOP_FREQ, gain=0.5))
    with pytest.raises(NoFigure, match="never falls"):
        blocks.loop_margins(LOOP_FREQ, blocks.loop_gain(tv, ti))


def test_loop_refuses_bad_ratios():
    tv, ti, _ = ratios(LOOP_FREQ, amplifier(LOOP_FREQ))
    with pytest.raises(MeasureError):
        blocks.loop_gain(tv[:-1], ti)
    tv[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        blocks.loop_gain(tv, ti)


def loop_folder(folder, seconds=(20e6, 10e6, 4e6)):
    columns = {"frequency": LOOP_FREQ}
    for target, second in zip(blocks.LOOP_TARGETS, seconds):
        tv, ti, _ = ratios(LOOP_FREQ, amplifier(LOOP_FREQ, second=second))
        columns.update({f"tv_re_{target}": tv.real, f"tv_im_{target}": tv.imag,
                        f"ti_re_{target}": ti.real, f"ti_im_{target}": ti.imag})
    write_waves(folder / "waves.txt", columns)
    return folder


def test_amp_detect_loop_bench(tmp_path, capsys):
    code, figures, err = run(loop_folder(tmp_path), "amp_detect_loop", capsys)
    assert code == 0, err
    expected = [margins(LOOP_FREQ, ratios(LOOP_FREQ, amplifier(LOOP_FREQ, second=second))[2])
                for second in (20e6, 10e6, 4e6)]
    assert figures["phase_margin_deg"] == pytest.approx([margin for _, _, margin in expected], abs=0.5)
    assert figures["unity_gain_mhz"] == pytest.approx([unity / 1e6 for _, unity, _ in expected], rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx([gain for gain, _, _ in expected], abs=0.01)


# -----------------------------------------------------------------------------
# Buffer pair edges
# -----------------------------------------------------------------------------
PERIOD = 1 / FREQ


def pair_columns(rise_p=200.0, duty_p=45.0, rise_n=383.0, duty_n=55.0, supply=320e-6, swap=False):
    """Input sine about 0.7 V, outputs rising and falling at given degrees after an input rise."""
    time = np.arange(0, 262e-9, 5e-12)
    outp = square(time, rise_p, rise_p + duty_p * 3.6, freq=FREQ, vdd=VDD)
    outn = 0.05 + square(time, rise_n, rise_n + duty_n * 3.6, freq=FREQ, vdd=1.1)
    if swap:
        outp, outn = outn, outp
    return {"time": time, "inp": 0.7 + 0.15 * np.sin(OMEGA * time), "outp": outp, "outn": outn,
            "cm": np.full_like(time, 0.7), "supply": supply * (1 + 0.5 * np.sin(2 * OMEGA * time))}


def pair_folder(folder, rest=215e-6, **options):
    write_waves(folder / "waves.txt", pair_columns(**options))
    value = admittance_of(22.2e-15, 5e3)
    write_waves(folder / "load.txt", {"frequency": np.array([FREQ]), "rest_supply": np.array([rest]),
                                      "conductance": np.array([value.real]),
                                      "susceptance": np.array([value.imag])})
    return folder


def test_pair_edges_known():
    columns = pair_columns()
    edges = blocks.pair_edges(columns["time"], columns["inp"], columns["outp"], columns["outn"], 0.7, 0.6, 150e-9)
    assert edges["t_in"] == pytest.approx(136 * PERIOD, abs=0.05e-12)
    assert edges["t_prise"] - edges["t_in"] == pytest.approx(200 / 360 * PERIOD, abs=0.05e-12)
    timing = blocks.pair_timing(edges)
    assert timing["delay_ps"] == pytest.approx(200 / 360 * PERIOD * 1e12, abs=0.05)
    assert timing["spacing_deg"] == pytest.approx(3.0, abs=0.01)
    assert timing["duty_p_pct"] == pytest.approx(45.0, abs=0.01)
    assert timing["duty_n_pct"] == pytest.approx(55.0, abs=0.01)


def test_pair_outputs_swapped():
    columns = pair_columns(swap=True)
    edges = blocks.pair_edges(columns["time"], columns["inp"], columns["outp"], columns["outn"], 0.7, 0.6, 150e-9)
    timing = blocks.pair_timing(edges)
    assert timing["delay_ps"] == pytest.approx(23 / 360 * PERIOD * 1e12, abs=0.05)
    assert timing["spacing_deg"] == pytest.approx(-3.0, abs=0.01)
    assert timing["duty_p_pct"] == pytest.approx(55.0, abs=0.01)
    assert timing["duty_n_pct"] == pytest.approx(45.0, abs=0.01)


def test_pair_stuck_output():
    columns = pair_columns()
    with pytest.raises(NoFigure, match="I- rise"):
        blocks.pair_edges(columns["time"], columns["inp"], columns["outp"], np.zeros_like(columns["time"]),
                          0.7, 0.6, 150e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_common_swing_both_orders(swap):
    columns = pair_columns(swap=swap)
    outputs = [columns["outp"], columns["outn"]]
    assert blocks.common_swing_pct(columns["time"], outputs, VDD, 150e-9, 250e-9) == pytest.approx(
        1.1 / 1.2 * 100, abs=1e-6)


def test_buffer_pair_bench(tmp_path, capsys):
    code, figures, err = run(pair_folder(tmp_path), "buffer_pair", capsys)
    assert code == 0, err
    assert figures["rest_ua"][0] == pytest.approx(215.0, rel=1e-6)
    assert figures["cin_ff"][0] == pytest.approx(22.2, rel=1e-5)
    assert figures["supply_ua"][0] == pytest.approx(320.0, rel=1e-3)
    assert figures["power_mw"][0] == pytest.approx(0.384, rel=1e-3)
    assert figures["swing_pct"][0] == pytest.approx(91.6667, abs=1e-3)
    assert figures["delay_ps"][0] == pytest.approx(617.284, abs=0.05)
    assert figures["spacing_deg"][0] == pytest.approx(3.0, abs=0.01)
    assert figures["duty_p_pct"][0] == pytest.approx(45.0, abs=0.01)
    assert figures["duty_n_pct"][0] == pytest.approx(55.0, abs=0.01)


def test_buffer_pair_supply_sign(tmp_path, capsys):
    code, figures, err = run(pair_folder(tmp_path, supply=-320e-6), "buffer_pair", capsys)
    assert code == 2
    assert "power_mw" not in figures
    assert "swapped sign" in err


def test_buffer_pair_rest_sign(tmp_path, capsys):
    code, figures, err = run(pair_folder(tmp_path, rest=-215e-6), "buffer_pair", capsys)
    assert code == 2
    assert figures == {}
    assert "swapped sign" in err


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
def test_missing_waves(tmp_path, capsys):
    code, figures, err = run(tmp_path, "buffer_pair", capsys)
    assert code == 2
    assert figures == {}
    assert "no such file" in err


def test_garbled_waves(tmp_path, capsys):
    pair_folder(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[3000] = lines[3000].replace("e-0", "e-O", 1)
    path.write_text("".join(lines))
    code, figures, err = run(tmp_path, "buffer_pair", capsys)
    assert code == 2
    assert figures == {}
    assert "non-numeric" in err


def test_missing_vdd(tmp_path, capsys, monkeypatch):
    pair_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = blocks.main(["buffer_pair", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert "SIGNOFF_VDD" in err
