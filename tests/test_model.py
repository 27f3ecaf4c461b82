# =============================================================================
# test_model.py  Known answers and refusals of the tank model
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gumtank import block_runs, model, spice
from gumtank.waves import WaveformError, read_waves
from signals import grid, tank, write_waves

CASES = Path(__file__).resolve().parent / "cases"
STEPS = [10e-15, 25e-15, 45e-15, 70e-15]


def read(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Tank equations
# -----------------------------------------------------------------------------
def test_coil_from_its_subcircuit():
    inductance, resistance = model.inductor(read("model_coil.sp"))
    assert inductance == pytest.approx(10e-9)
    assert resistance == pytest.approx(6.283185)


def test_project_coil_is_read_not_copied():
    inductance, resistance = model.inductor()
    assert inductance > 0 and resistance > 0
    assert model.coil_quality(inductance, resistance, 900e6) == pytest.approx(10, rel=0.01)


def test_coil_with_two_inductors_fails():
    with pytest.raises(model.ModelError, match="2 inductors"):
        model.inductor(read("model_coil_two.sp"))


def test_known_lc_resonance():
    # 10 nH with 2.533 pF is 1 GHz; a series loss of Q 10 pulls it to sqrt(0.99) of that
    capacitance = 1 / ((2 * math.pi * 1e9) ** 2 * 10e-9)
    assert model.resonance(10e-9, 1e-9, capacitance) == pytest.approx(1e9, rel=1e-9)
    inductance, resistance = model.inductor(read("model_coil.sp"))
    assert model.resonance(inductance, resistance, capacitance) == pytest.approx(1e9 * math.sqrt(0.99), rel=1e-6)
    assert model.resonance(inductance, resistance, 4 * capacitance) == pytest.approx(0.5e9 * math.sqrt(0.96),
                                                                                     rel=1e-6)


def test_resonance_without_a_capacitance_fails():
    with pytest.raises(model.ModelError):
        model.resonance(10e-9, 1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.resonance(10e-9, 1e3, 1e-12)


def test_tank_quality_of_a_lossless_load_is_the_coil():
    capacitance = 1 / ((2 * math.pi * 1e9) ** 2 * 10e-9)
    assert model.tank_quality(10e-9, 6.283185, capacitance, 0.0, 1e9) == pytest.approx(10 * 1.01, rel=1e-4)
    # a load as lossy as the coil halves Q
    loss = model.coil_conductance(10e-9, 6.283185, 1e9)
    assert model.tank_quality(10e-9, 6.283185, capacitance, loss, 1e9) == pytest.approx(10 * 1.01 / 2, rel=1e-4)


def test_quadrature_offset_sign_and_size():
    assert model.quadrature_offset(900e6, 0.2, 10) == pytest.approx(9e6)
    assert model.quadrature_offset(900e6, -0.2, 10) == pytest.approx(-9e6)


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
def test_quadrature_error_of_a_known_detuning():
    # 2Q/m = 200, so 0.1% of detuning gives 0.2 rad
    assert model.quadrature_error(1e-3, 0.1, 10.0) == pytest.approx(11.459156, rel=1e-6)
    assert model.quadrature_error(-1e-3, 0.1, 10.0) == pytest.approx(-11.459156, rel=1e-6)
    assert model.quadrature_error(1e-3, -0.1, 10.0) == pytest.approx(11.459156, rel=1e-6)
    assert model.quadrature_error(1e-3, 0.2, 10.0) == pytest.approx(5.729578, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.quadrature_error(1e-3, 0.0, 10.0)


def test_quadrature_sigma_adds_shares_as_squares():
    assert model.quadrature_sigma([3.0, 4.0]) == pytest.approx(5.0)
    assert model.quadrature_sigma([4.0, 3.0]) == pytest.approx(5.0)
    assert model.quadrature_sigma([0.8, 0.0]) == pytest.approx(0.8)
    for shares in ([], [1.0, -0.5], [math.nan]):
        with pytest.raises(model.ModelError):
            model.quadrature_sigma(shares)


def test_band_code_written_as_bits_in_both_orders():
    bank = model.BandBank(100e-15, 0.0, STEPS, [0.0] * 4)
    assert model.code_from_bits("0001") == 1
    assert model.code_from_bits("1000") == 8
    assert bank.capacitance(model.code_from_bits("0001")) == pytest.approx(110e-15, rel=1e-6, abs=0)
    assert bank.capacitance(model.code_from_bits("1000")) == pytest.approx(170e-15, rel=1e-6, abs=0)
    assert bank.capacitance(model.code_from_bits("0011")) == pytest.approx(135e-15, rel=1e-6, abs=0)
    assert bank.capacitance(model.code_from_bits("1100")) == pytest.approx(215e-15, rel=1e-6, abs=0)
    assert model.code_bits(6, 4) == [0, 1, 1, 0]
    assert model.code_bits(1, 4) == [1, 0, 0, 0]


def test_bad_codes_fail():
    for code in (-1, 16, 2.0, "3"):
        with pytest.raises(model.ModelError):
            model.code_bits(code, 4)
    with pytest.raises(model.ModelError):
        model.code_from_bits("10a1")


TAIL = model.TailBias(200e-6, [20e-6, 40e-6, 80e-6], [5e-6, 10e-6, 20e-6, 40e-6])


def test_tail_current_adds_its_bits_lsb_first():
    assert TAIL.current(0, 0) == pytest.approx(200e-6)
    assert TAIL.current(1, 0) == pytest.approx(220e-6)
    assert TAIL.current(4, 0) == pytest.approx(280e-6)
    assert TAIL.current(0, 1) == pytest.approx(205e-6)
    assert TAIL.current(0, 8) == pytest.approx(240e-6)
    assert TAIL.current(7, 15) == pytest.approx(415e-6)


def test_tail_with_a_missing_or_negative_step_fails():
    with pytest.raises(model.ModelError, match="steps"):
        model.TailBias(200e-6, [20e-6, 40e-6], [5e-6, 10e-6, 20e-6, 40e-6])
    with pytest.raises(model.ModelError, match="positive"):
        model.TailBias(200e-6, [20e-6, -40e-6, 80e-6], [5e-6, 10e-6, 20e-6, 40e-6])


def tail_log(current=None, drop=None, extra=""):
    """A tail run's log from TAIL, with one code's current replaced or dropped."""
    lines = []
    for bias_code, band in block_runs.TAIL_CODES:
        key = bias_code * 16 + band
        value = TAIL.current(bias_code, band)
        if current and key in current:
            value = current[key]
        if key != drop:
            lines.append(f"tail {key} {value:.6e}")
    return "\n".join(["Circuit: tail currents", *lines, extra]) + "\n"


def test_tail_from_a_block_log():
    tail, misfit = block_runs.tail_result(tail_log())
    assert tail.base == pytest.approx(200e-6)
    assert tail.bias_steps == pytest.approx([20e-6, 40e-6, 80e-6])
    assert tail.band_steps == pytest.approx([5e-6, 10e-6, 20e-6, 40e-6])
    assert misfit == pytest.approx(0, abs=1e-6)


def test_tail_check_code_that_does_not_add_shows():
    _, misfit = block_runs.tail_result(tail_log(current={7 * 16 + 15: 415e-6 * 1.02}))
    assert misfit == pytest.approx(0.02 / 1.02, rel=1e-3)


@pytest.mark.parametrize("log, message", [
    (tail_log(drop=4), "codes"),
    (tail_log(extra="tail 5 2.1e-4 9"), "fields"),
    (tail_log(extra="tail 300 abc"), "not a number"),
    (tail_log(current={16: 150e-6}), "positive"),
    ("Circuit: tail currents\n", "codes"),
])
def test_bad_tail_log_fails(log, message):
    with pytest.raises(block_runs.BlockError, match=message):
        block_runs.tail_result(log)


# -----------------------------------------------------------------------------
# Block results
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["model_bank.log", "model_bank_reversed.log"])
def test_bank_bits_from_a_block_log(name):
    capacitance, conductance, ground = block_runs.bank_result(read(name))
    assert ground[0][0] == pytest.approx(60e-15, rel=1e-6, abs=0)
    assert ground[0][15] == pytest.approx(80e-15, rel=1e-6, abs=0)
    bank, misfit = block_runs.bank_model(capacitance, conductance)
    assert bank.off_capacitance == pytest.approx(100e-15, rel=1e-6, abs=0)
    assert bank.bit_capacitance == pytest.approx(STEPS)
    assert bank.bit_conductance == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6])
    assert misfit < 1e-18
    assert bank.capacitance(1) == pytest.approx(110e-15, rel=1e-6, abs=0)
    assert bank.capacitance(8) == pytest.approx(170e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, message", [
    ("model_bank_missing.log", "codes"),
    ("model_bank_garbled.log", "not a number"),
    ("model_bank_nan.log", "not finite"),
])
def test_bad_bank_log_fails(name, message):
    with pytest.raises(block_runs.BlockError, match=message):
        block_runs.bank_result(read(name))


def test_empty_bank_log_fails():
    with pytest.raises(block_runs.BlockError):
        block_runs.bank_result("")


def test_bank_step_that_does_not_rise_fails():
    capacitance, conductance, _ = block_runs.bank_result(read("model_bank.log"))
    capacitance[4] = capacitance[0]
    with pytest.raises(block_runs.BlockError, match="bit steps"):
        block_runs.bank_model(capacitance, conductance)


def test_varactor_from_a_block_log():
    capacitance, conductance, ground = block_runs.varactor_result(read("model_varactor.log"), "varactor",
                                                                  [0.0, 0.3], block_runs.VTUNE_POINTS)
    assert ground == pytest.approx(np.full((2, 17), 230e-15), rel=1e-6, abs=0)
    varactor = model.Varactor(block_runs.VTUNE_POINTS, [0.0, 0.3], capacitance, conductance)
    assert varactor.capacitance(0.2) == pytest.approx(300e-15, rel=1e-6, abs=0)
    assert varactor.capacitance(1.0) == pytest.approx(500e-15, rel=1e-6, abs=0)
    assert varactor.capacitance(0.6) == pytest.approx(400e-15, rel=1e-6, abs=0)
    assert varactor.capacitance(0.6, 0.3) == pytest.approx(420e-15, rel=1e-6, abs=0)
    assert varactor.capacitance(0.6, 0.15) == pytest.approx(410e-15, rel=1e-6, abs=0)
    assert varactor.capacitance(0.6, 0.6) == pytest.approx(420e-15, rel=1e-6, abs=0)
    with pytest.raises(model.ModelError, match="VTUNE"):
        varactor.capacitance(1.2)


@pytest.mark.parametrize("name, message", [
    ("model_varactor_short.log", "33 points printed, 34 expected"),
    ("model_varactor_wrong_vtune.log", "VTUNE 0.4"),
])
def test_bad_varactor_log_fails(name, message):
    with pytest.raises(block_runs.BlockError, match=message):
        block_runs.varactor_result(read(name), "varactor", [0.0, 0.3], block_runs.VTUNE_POINTS)


def test_core_deck_replaces_banks_and_varactors():
    text = block_runs.core_top_level(500e-15, 1e-4, 200e-15)
    names = [line.split()[0] for line in text.splitlines() if line.split()]
    for name in block_runs.REPLACED:
        assert name not in names
    assert "xfi" in names and "xli" in names
    assert "rload_qp qp qn 1.000000e+04" in text
    # 400 fF between the nodes and 200 fF from each to ground give 500 fF differential
    assert "cload_ip ip in 4.000000e-13" in text
    assert "cground_in in vss 2.000000e-13" in text and "cground_qp qp vss 2.000000e-13" in text


def test_core_deck_reads_each_tail_sink_through_a_zero_volt_source():
    lines = block_runs.core_top_level(500e-15, 1e-4, 200e-15).splitlines()
    bias = [line for line in lines if line.startswith("xbias ")][0].split()
    assert bias[10:14] == ["itp_sink", "itn_sink", "qtp_sink", "qtn_sink"]
    assert "vsense_itp itp itp_sink 0" in lines and "vsense_qtn qtn qtn_sink 0" in lines
    core = [line for line in lines if line.startswith("xcore ")][0].split()
    assert core[5:9] == ["itp", "itn", "qtp", "qtn"]


def test_core_deck_steps_to_the_second_load_after_the_first_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    points = [(0, 500e-15, 1e-4, 200e-15), (9, 1500e-15, 2e-4, 600e-15)]
    lines = block_runs.core_deck(1.2, 1, points).splitlines()
    first, second = block_runs.core_times(1.2)
    assert (first, second) == pytest.approx((320e-9, 520e-9))
    assert block_runs.core_times(1.08)[0] == pytest.approx(450e-9)

    # first load in the netlist, the second by alter once the strobe stops the run
    assert "cload_ip ip in 4.000000e-13" in lines
    assert "alter c.xdut.cload_ip = 1.200000e-12" in lines
    assert "alter c.xdut.cground_qn = 6.000000e-13" in lines
    assert "alter r.xdut.rload_qp = 5.000000e+03" in lines
    assert lines.index("stop when v(strobe) gt 0.5") < lines.index("alter c.xdut.cload_ip = 1.200000e-12")

    # band 0 to band 9 on the pins LSB first, bias code 1
    band = {line.split()[0]: line for line in lines if line.startswith("vk")}
    assert band["vk0"].endswith(" 0.0 3.2001e-07 0.0 3.2021e-07 1.2)")
    assert band["vk1"].endswith(" 0.0 3.2001e-07 0.0 3.2021e-07 0.0)")
    assert band["vk3"].endswith(" 0.0 3.2001e-07 0.0 3.2021e-07 1.2)")
    assert "vt0 t0 0 1.2" in lines and "vt2 t2 0 0.0" in lines


def test_core_deck_with_too_much_ground_load_fails():
    with pytest.raises(block_runs.BlockError, match="ideal load"):
        block_runs.core_top_level(500e-15, 1e-4, 1000e-15)


def test_core_deck_without_a_bank_fails():
    text = spice.top_level().replace("xkq qp qn", "* xkq qp qn")
    with pytest.raises(block_runs.BlockError, match="replaced"):
        block_runs.core_top_level(500e-15, 1e-4, 200e-15, text)


def test_core_reading_of_a_settled_tank(tmp_path):
    time = grid(400e-9)
    ip, in_ = tank(time, 0.35, 950e6)
    qp, qn = tank(time, 0.35, 950e6, 90.0)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": ip, "in": in_, "qp": qp, "qn": qn,
                                                "vbv": np.full_like(time, 0.16)})
    reading = block_runs.core_reading(read_waves(path, ["ip", "in", "qp", "qn", "vbv"]), 400e-9)
    assert reading["frequency"] == pytest.approx(950e6, rel=1e-5)
    assert reading["amplitude"] == pytest.approx(0.35, rel=1e-3)
    assert reading["vbv"] == pytest.approx(0.16)


def test_core_reading_ends_at_its_read(tmp_path):
    time = grid(400e-9)
    ip, in_ = tank(time, 0.35, 950e6)
    qp, qn = tank(time, 0.35, 950e6, 90.0)
    late = time > 250e-9
    ip[late], in_[late] = (value[late] for value in tank(time, 0.45, 800e6))
    qp[late], qn[late] = (value[late] for value in tank(time, 0.45, 800e6, 90.0))
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": ip, "in": in_, "qp": qp, "qn": qn,
                                                "vbv": np.full_like(time, 0.16)})
    waves = read_waves(path, ["ip", "in", "qp", "qn", "vbv"])
    assert block_runs.core_reading(waves, 240e-9)["frequency"] == pytest.approx(950e6, rel=1e-5)
    assert block_runs.core_reading(waves, 400e-9)["amplitude"] == pytest.approx(0.45, rel=1e-3)
    with pytest.raises(block_runs.BlockError, match="before the read"):
        block_runs.core_reading(waves, 450e-9)


def test_core_reading_of_a_growing_tank_fails(tmp_path):
    time = grid(400e-9)
    envelope = 0.35 * (1 + 2e6 * (time - 400e-9))
    ip, in_ = tank(time, 1.0, 950e6)
    qp, qn = tank(time, 1.0, 950e6, 90.0)
    columns = {"time": time, "vbv": np.full_like(time, 0.16)}
    for name, values in (("ip", ip), ("in", in_), ("qp", qp), ("qn", qn)):
        columns[name] = 0.6 + (values - 0.6) * envelope
    path = write_waves(tmp_path / "waves.txt", columns)
    with pytest.raises(block_runs.BlockError, match="amplitude still moving"):
        block_runs.core_reading(read_waves(path, ["ip", "in", "qp", "qn", "vbv"]), 400e-9)


def test_core_reading_of_a_drifting_tank_fails(tmp_path):
    time = grid(400e-9)
    phase = 2 * np.pi * (950e6 * time + 0.5 * 6e12 * time ** 2)
    columns = {"time": time, "ip": 0.6 + 0.175 * np.sin(phase), "in": 0.6 - 0.175 * np.sin(phase),
               "qp": 0.6 - 0.175 * np.cos(phase), "qn": 0.6 + 0.175 * np.cos(phase),
               "vbv": np.full_like(time, 0.16)}
    path = write_waves(tmp_path / "waves.txt", columns)
    with pytest.raises(block_runs.BlockError, match="still moving"):
        block_runs.core_reading(read_waves(path, ["ip", "in", "qp", "qn", "vbv"]), 400e-9)


def test_dead_core_pair_fails(tmp_path):
    time = grid(400e-9)
    ip, in_ = tank(time, 0.02, 950e6)
    qp, qn = tank(time, 0.02, 950e6, 90.0)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": ip, "in": in_, "qp": qp, "qn": qn,
                                                "vbv": np.full_like(time, 0.16)})
    with pytest.raises(block_runs.BlockError, match="core pair"):
        block_runs.core_reading(read_waves(path, ["ip", "in", "qp", "qn", "vbv"]), 400e-9)


def test_missing_core_waves_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_waves(tmp_path / "waves.txt", ["ip", "in", "qp", "qn", "vbv"])


# -----------------------------------------------------------------------------
# Fits and frequency
# -----------------------------------------------------------------------------
def made_up_model(core=300e-15, coupling=0.05):
    inductance, resistance = model.inductor(read("model_coil.sp"))
    bank = model.BandBank(100e-15, 1e-5, STEPS, [1e-6, 2e-6, 3e-6, 4e-6])
    varactor = model.Varactor([0.2, 1.0], [0.0], [[300e-15, 500e-15]], [[8e-5, 8e-5]])
    return model.Model("made-up", 27.0, inductance, resistance, bank, varactor, core, coupling, 1.0, TAIL)


def core_run(made_up, band, vtune, bias_code=0):
    capacitance = made_up.bank.capacitance(band) + made_up.varactor.capacitance(vtune)
    conductance = made_up.bank.conductance(band) + made_up.varactor.conductance(vtune)
    return model.CoreRun(band, bias_code, capacitance, conductance, made_up.frequency(band, vtune, bias_code),
                         made_up.amplitude(bias_code, band, vtune))


def test_frequency_is_resonance_plus_offset():
    made_up = made_up_model()
    f0 = model.resonance(10e-9, 6.283185, 300e-15 + 100e-15 + 300e-15)
    quality = made_up.quality(0, 0.2, 0.0)
    assert made_up.frequency(0, 0.2, 0) == pytest.approx(f0 * (1 + 0.05 / (2 * quality)), rel=1e-9)
    assert made_up.frequency(15, 1.0, 0) < made_up.frequency(15, 0.2, 0) < made_up.frequency(0, 0.2, 0)


def test_core_fit_recovers_a_known_core():
    made_up = made_up_model(core=350e-15, coupling=-0.08)
    runs = [core_run(made_up, 0, 0.2), core_run(made_up, 15, 1.0)]
    core, coupling = model.fit_core(made_up.inductance, made_up.resistance, runs)
    assert core == pytest.approx(350e-15, rel=1e-6, abs=0)
    assert coupling == pytest.approx(-0.08, rel=1e-4)
    core, coupling = model.fit_core(made_up.inductance, made_up.resistance, runs[::-1])
    assert core == pytest.approx(350e-15, rel=1e-6, abs=0)


def test_core_fit_needs_two_distinct_runs():
    made_up = made_up_model()
    run = core_run(made_up, 0, 0.2)
    with pytest.raises(model.ModelError):
        model.fit_core(made_up.inductance, made_up.resistance, [run])
    with pytest.raises(model.ModelError, match="too close"):
        model.fit_core(made_up.inductance, made_up.resistance, [run, core_run(made_up, 1, 0.2)])


def test_amplitude_fit_recovers_its_gain():
    made_up = made_up_model()
    runs = [core_run(made_up, 0, 0.2), core_run(made_up, 15, 1.0, bias_code=7)]
    gain, gains = model.fit_amplitude(made_up.inductance, made_up.resistance, made_up.core_capacitance, runs, TAIL)
    assert gains == pytest.approx([1.0, 1.0], rel=1e-9)


def test_amplitude_is_tail_current_times_parallel_resistance():
    made_up = made_up_model()
    made_up.varactor = model.Varactor([0.2, 1.0], [0.0], [[300e-15, 500e-15]], [[0.0, 0.0]])
    made_up.bank = model.BandBank(100e-15, 0.0, STEPS, [0.0] * 4)
    # coil loss alone: Rp = (wL)^2 / R at the resonance
    f0 = made_up.resonance(0, 0.2, 0.0)
    parallel = (2 * math.pi * f0 * 10e-9) ** 2 / 6.283185 + 6.283185
    assert made_up.amplitude(4, 0, 0.2) == pytest.approx(280e-6 * parallel, rel=1e-6)
    assert made_up.amplitude(0, 0, 0.2) == pytest.approx(200e-6 * parallel, rel=1e-6)


def test_model_answers_a_tester_in_volts_and_megahertz():
    made_up = made_up_model()
    part = model.Part(made_up)
    assert part.frequency(band=3, bias=2, vtune=0.6) == pytest.approx(made_up.frequency(3, 0.6, 2) / 1e6)
    assert part.amp(band=3, bias=2, vtune=0.6) == pytest.approx(made_up.amplitude(2, 3, 0.6))
    assert part.amp(band=3, bias=5, vtune=0.6) > part.amp(band=3, bias=2, vtune=0.6)


# -----------------------------------------------------------------------------
# Agreement with transistors
# -----------------------------------------------------------------------------
def test_agreement_error_known_answer():
    assert model.agreement_error({(0, 0.2): 1010.0}, {(0, 0.2): 1000.0}) == pytest.approx(1.0)
    assert model.agreement_error({(0, 0.2): 990.0}, {(0, 0.2): 1000.0}) == pytest.approx(1.0)


def test_agreement_error_takes_the_worst_in_both_orders():
    reference = {(0, 0.2): 1000.0, (15, 1.0): 800.0}
    assert model.agreement_error({(0, 0.2): 1003.0, (15, 1.0): 804.0}, reference) == pytest.approx(0.5)
    assert model.agreement_error({(0, 0.2): 1005.0, (15, 1.0): 802.4}, reference) == pytest.approx(0.5)


def test_agreement_error_refuses_missing_points():
    with pytest.raises(model.ModelError):
        model.agreement_error({}, {})
    with pytest.raises(model.ModelError, match="differ"):
        model.agreement_error({(0, 0.2): 1000.0}, {(0, 0.2): 1000.0, (15, 1.0): 800.0})
    with pytest.raises(model.ModelError):
        model.agreement_error({(0, 0.2): math.nan}, {(0, 0.2): 1000.0})


# -----------------------------------------------------------------------------
# Block decks on ideal stand-ins
# -----------------------------------------------------------------------------
@pytest.fixture
def ideal_blocks(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no kit: the stand-ins are ideal\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_ideal_blocks.sp"))
    return tmp_path


def test_varactor_deck_known_answer(ideal_blocks):
    log = spice.run(ideal_blocks, "varactor", block_runs.varactor_deck("varactor", 0.16, [0.0, 0.3], [0.2, 1.0]))
    capacitance, conductance, ground = block_runs.varactor_result(log, "varactor", [0.0, 0.3], [0.2, 1.0])
    # small signal exactly, the fundamental of the sine drive within its sampling
    assert capacitance[0] == pytest.approx([450e-15, 450e-15], rel=1e-4, abs=0)
    assert capacitance[1] == pytest.approx([450e-15, 450e-15], rel=1e-3, abs=0)
    assert conductance == pytest.approx(np.full((2, 2), 1e-4), rel=1e-3)
    assert ground == pytest.approx(np.full((2, 2), 100e-15), rel=1e-4, abs=0)


def test_bank_deck_known_answer(ideal_blocks):
    log = spice.run(ideal_blocks, "bank", block_runs.bank_deck(1.2))
    capacitance, conductance, ground = block_runs.bank_result(log)
    on = [code for code in range(16) if code & 8]
    off = [code for code in range(16) if not code & 8]
    assert capacitance[off] == pytest.approx(np.full(8, 450e-15), rel=1e-4, abs=0)
    assert capacitance[on] == pytest.approx(np.full(8, 650e-15), rel=1e-4, abs=0)
    assert conductance == pytest.approx(np.full(16, 1e-4), rel=1e-3)
    assert ground[0] == pytest.approx(np.full(16, 100e-15), rel=1e-4, abs=0)


def test_inputs_deck_known_answer(ideal_blocks):
    log = spice.run(ideal_blocks, "inputs", block_runs.inputs_deck(1.2, 0.45))
    capacitance, conductance, ground = block_runs.inputs_result(log)
    # 150 fF between the pins and 25 fF from each to ground read 162.5 fF differential
    assert capacitance == pytest.approx(162.5e-15, rel=1e-3, abs=0)
    assert conductance == pytest.approx(5e-5, rel=1e-3, abs=0)
    assert ground == pytest.approx(25e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("log, message", [
    ("inputs 0 150.0 5e-05 25.0\ninputs 0 150.0 5e-05 25.0\n", "printed twice"),
    ("inputs 0 150.0 5e-05\n", "fields"),
    ("inputs 0 -150.0 5e-05 25.0\n", "out of range"),
    ("inputs 0 nan 5e-05 25.0\n", "not finite"),
    ("no result\n", "one expected"),
])
def test_bad_inputs_log_fails(log, message):
    with pytest.raises(block_runs.BlockError, match=message):
        block_runs.inputs_result(log)


def test_model_adds_the_inputs_to_each_tank():
    made_up = made_up_model()
    before = made_up.resonance(8, 0.6, 0.0)
    made_up.inputs = model.Inputs(100e-15, 0.0)
    f0 = model.resonance(10e-9, 6.283185, 300e-15 + made_up.bank.capacitance(8) + 400e-15 + 100e-15)
    assert made_up.resonance(8, 0.6, 0.0) == pytest.approx(f0, rel=1e-9)
    assert made_up.resonance(8, 0.6, 0.0) < before


# -----------------------------------------------------------------------------
# Calibration
# -----------------------------------------------------------------------------
def test_calibration_with_a_failing_block_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_netlist.spice"))
    with pytest.raises(spice.SpiceError):
        block_runs.calibrate(tmp_path, 1.2, 2, report=lambda text: None)
