import numpy as np
import pytest

from measure import quadrature
from measure.__main__ import main
from measure.waveform import MeasureError

from test_measure import write_table

RF, LO = 2.41e9, 2.40e9


def figures_from(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


# PHASORS AND IMAGE REJECTION

def iq_table(gain_i, gain_error, phase_error_deg, rf=RF, lead=False, step=4e-12, stop=300e-9):
    """I and Q as a mixer with the given gain and errors gives them; Q lags I unless lead is set."""
    time = np.arange(0, stop + step / 2, step)
    rf_amplitude = 6.3e-3
    intermediate = 2 * np.pi * 10e6 * time
    turn = np.radians(90.0 + phase_error_deg)
    vi = rf_amplitude * gain_i * np.cos(intermediate + 0.4)
    vq = rf_amplitude * gain_i * (1 + gain_error) * np.cos(intermediate + 0.4 + (turn if lead else -turn))
    vrf = rf_amplitude * np.sin(2 * np.pi * rf * time)
    return {"time": time, "vi": vi, "vq": vq, "vrf": vrf}


def test_irr_formula_at_known_points():
    assert quadrature.image_rejection_db(0.01, 0.0) == pytest.approx(20 * np.log10(2.01 / 0.01), abs=1e-9)
    assert quadrature.image_rejection_db(0.0, 1.0) == pytest.approx(20 * np.log10(1 / np.tan(np.radians(0.5))), abs=1e-9)
    assert quadrature.image_rejection_db(0.0, 1.0) == pytest.approx(41.18, abs=0.01)


def test_irr_formula_equals_the_phasor_ratio():
    for error, phase in ((0.03, 2.0), (-0.02, -3.5), (0.1, 10.0)):
        inphase = 1.0
        quadrature_phasor = (1 + error) * np.exp(-1j * np.radians(90 + phase))
        ratio = abs(inphase + 1j * quadrature_phasor) / abs(inphase - 1j * quadrature_phasor)
        assert quadrature.image_rejection_db(error, phase) == pytest.approx(20 * np.log10(ratio), abs=1e-9)


def test_known_pair_gives_its_gains_and_errors():
    data = iq_table(4.0, 0.02, 1.5)
    pair = quadrature.channel_phasors(data["time"], data["vi"], data["vq"], data["vrf"], RF, LO, 100e-9, 300e-9)
    figures = quadrature.quadrature_figures(*pair)
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(4.08), abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(20 * np.log10(1.02), abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["irr_db"] == pytest.approx(quadrature.image_rejection_db(0.02, 1.5), abs=0.1)


def test_q_leading_i_fails_the_rejection():
    data = iq_table(4.0, 0.01, 0.0, lead=True)
    pair = quadrature.channel_phasors(data["time"], data["vi"], data["vq"], data["vrf"], RF, LO, 100e-9, 300e-9)
    figures = quadrature.quadrature_figures(*pair)
    assert abs(figures["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)
    assert figures["irr_db"] < -40


def test_worse_channel_in_both_orders():
    weak_q = quadrature.quadrature_figures(2.0, 1.0j * -1.0)
    weak_i = quadrature.quadrature_figures(1.0, 2.0 * -1.0j)
    assert weak_q["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert weak_i["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert weak_q["gain_i_db"] == pytest.approx(6.0206, abs=1e-3)
    assert weak_i["gain_q_db"] == pytest.approx(6.0206, abs=1e-3)


def test_direct_rejection_of_a_known_image():
    wanted = (1.0, -1.0j)
    image = (1.0, 1.05j)
    expected = 20 * np.log10(abs(1 + 1j * -1j) / abs(1 + 1j * 1.05j))
    assert quadrature.direct_rejection_db(wanted, image) == pytest.approx(expected, abs=1e-9)
    assert quadrature.direct_rejection_db(wanted, image) == pytest.approx(20 * np.log10(2 / 0.05), abs=1e-9)


def test_direct_rejection_needs_an_image_tone():
    with pytest.raises(MeasureError):
        quadrature.direct_rejection_db((1.0, -1.0j), (0.0, 0.0))


# GATE GAPS

def quarter_gates(gaps_ps, lo=2.4e9, edge=20e-12, step=0.5e-12, stop=20e-9):
    """Trapezoid gates a quarter period apart; gate k falls gaps_ps[k] before gate k+1 rises."""
    period = 1 / lo
    time = np.arange(0, stop, step)
    gates = {}
    starts = np.array([0.0, 0.25, 0.5, 0.75]) * period + 1e-9
    for index, name in enumerate(quadrature.GATES):
        rise = starts[index]
        fall = starts[(index + 1) % 4] + (period if index == 3 else 0) - gaps_ps[index] * 1e-12
        phase = (time - rise + edge) % period - edge
        width = fall - rise
        up = np.clip(phase / edge + 0.5, 0, 1)
        down = np.clip((width - phase) / edge + 0.5, 0, 1)
        gates[name] = 1.2 * np.minimum(up, down)
    return time, gates, np.full_like(time, 0.6)


def test_gap_of_known_gates():
    time, gates, threshold = quarter_gates([10, 10, 10, 10])
    found = quadrature.gaps(time, gates, threshold, 2.4e9, 5e-9, 15e-9)
    assert found.min() == pytest.approx(10e-12, abs=0.3e-12)
    assert found.max() == pytest.approx(10e-12, abs=0.3e-12)


def test_smallest_gap_wherever_it_is():
    for narrow in range(4):
        spacing = [12, 12, 12, 12]
        spacing[narrow] = 4
        time, gates, threshold = quarter_gates(spacing)
        assert quadrature.gaps(time, gates, threshold, 2.4e9, 5e-9, 15e-9).min() == pytest.approx(4e-12, abs=0.3e-12)


def test_overlap_is_a_negative_gap():
    time, gates, threshold = quarter_gates([10, -6, 10, 10])
    assert quadrature.gaps(time, gates, threshold, 2.4e9, 5e-9, 15e-9).min() == pytest.approx(-6e-12, abs=0.3e-12)


def test_gate_that_never_switches_fails():
    time, gates, threshold = quarter_gates([10, 10, 10, 10])
    gates["lo90"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        quadrature.gaps(time, gates, threshold, 2.4e9, 5e-9, 15e-9)


# SECOND ORDER

def test_iip2_of_a_known_beat():
    step = 4e-12
    time = np.arange(0, 700e-9 + step / 2, step)
    tone = 0.02  # -30 dBm available: 20 mV differential EMF a tone into 50 ohm
    vrf = tone * (np.cos(2 * np.pi * 2.410e9 * time) + np.cos(2 * np.pi * 2.412e9 * time))
    output = 0.05 * np.cos(2 * np.pi * 10e6 * time) + 0.05e-3 * np.cos(2 * np.pi * 2e6 * time)
    level, intercept = quadrature.second_order(time, output, vrf, (2.410e9, 2.412e9), 2.40e9, 200e-9, 700e-9)
    assert level == pytest.approx(-30.0, abs=0.01)
    assert intercept == pytest.approx(-30 + 60, abs=0.05)


def test_iip2_is_blind_to_lo_ripple():
    step = 5e-12
    time = np.arange(0, 800e-9 + step / 2, step)
    vrf = 0.02 * (np.cos(2 * np.pi * 2.410e9 * time) + np.cos(2 * np.pi * 2.412e9 * time))
    beat = 5e-6 * np.cos(2 * np.pi * 2e6 * time)
    ripple = 2e-3 * (1 + np.cos(2 * np.pi * 2e6 * time + 1.0)) * np.cos(2 * np.pi * 9.6e9 * time + 0.4)
    output = 0.05 * np.cos(2 * np.pi * 10e6 * time) + beat + ripple
    for start in (200e-9, 250e-9, 300e-9):
        level, intercept = quadrature.second_order(time, output, vrf, (2.410e9, 2.412e9), 2.40e9, start, start + 500e-9)
        assert intercept == pytest.approx(-30 + 20 * np.log10(0.05 / 5e-6), abs=0.3)


# COMMAND LINE

def test_iq_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    data = iq_table(4.0, -0.01, -2.0)
    time, gates, threshold = quarter_gates([7, 9, 11, 13], stop=300e-9, step=4e-12, edge=30e-12)
    data.update({name: np.interp(data["time"], time, values) for name, values in gates.items()})
    data["vth"] = np.full_like(data["time"], 0.6)
    write_table(tmp_path / "iq_conversion.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["iq", "--rf", "2.41e9", "--lo", "2.40e9", "--start", "100e-9", "--stop", "300e-9"]) == 0
    figures = figures_from(capsys)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3.96), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(-2.0, abs=0.05)
    assert figures["irr_db"] == pytest.approx(quadrature.image_rejection_db(-0.01, -2.0), abs=0.1)
    assert figures["gap_ps"] == pytest.approx(7.0, abs=0.5)


def test_iq_command_fails_on_missing_and_garbled_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["iq", "--rf", "2.41e9", "--lo", "2.40e9", "--start", "100e-9", "--stop", "300e-9"]
    assert main(arguments) == 1
    (tmp_path / "iq_conversion.dat").write_text("time vi vq vrf lo0 lo90 lo180 lo270 vth\n0 1 2 3 4 5 6 x 8\n")
    assert main(arguments) == 1
    data = iq_table(4.0, 0.0, 0.0)
    write_table(tmp_path / "iq_conversion.dat", data)
    assert main(arguments) == 1


def test_iq_flatness_takes_the_worse_channel(tmp_path, monkeypatch, capsys):
    for index, (rf, gain_i, error) in enumerate(((2.40e9, 4.0, -0.5), (2.44e9, 4.0, 0.0), (2.48e9, 3.0, 0.2))):
        write_table(tmp_path / f"iq_flatness{index + 1}.dat", iq_table(gain_i, error, 0.0, rf=rf))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["iq-flatness", "--rf", "2.40e9", "2.44e9", "2.48e9", "--intermediate", "10e6",
                 "--start", "100e-9", "--stop", "300e-9"]) == 0
    figures = figures_from(capsys)
    assert figures["gain_2400mhz_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)
    assert figures["spread_db"] == pytest.approx(20 * np.log10(4.0 / 2.0), abs=0.02)


# LO PATH WINDOWS

PERIOD = 1 / 2.4e9


def pulse_gates(widths_ps, errors_ps, lo=2.4e9, edge=20e-12, step=0.5e-12, stop=8e-9):
    """Trapezoid gates of the given widths at half height, each centre off its quarter place by its error."""
    period = 1 / lo
    time = np.arange(0, stop, step)
    gates = {}
    for index, name in enumerate(quadrature.GATES):
        centre = 1e-9 + index * period / 4 + errors_ps[index] * 1e-12
        distance = np.abs((time - centre + period / 2) % period - period / 2)
        gates[name] = 1.2 * np.clip((widths_ps[index] * 1e-12 / 2 - distance) / edge + 0.5, 0, 1)
    return time, gates, np.full_like(time, 0.6)


def test_windows_of_known_pulses():
    time, gates, threshold = pulse_gates([80, 84, 88, 92], [0.3, 1.8, -1.7, 1.0])
    widths, errors = quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)
    for name, width in zip(quadrature.GATES, (80, 84, 88, 92)):
        assert widths[name] == pytest.approx(width * 1e-12, abs=0.05e-12)
    for name, error in zip(quadrature.GATES[1:], (1.5, -2.0, 0.7)):
        assert errors[name] == pytest.approx(error * 1e-12, abs=0.05e-12)


def test_centre_error_wraps_around_the_period():
    time, gates, threshold = pulse_gates([86] * 4, [0, 0, 0, -3])
    widths, errors = quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)
    assert errors["lo270"] == pytest.approx(-3e-12, abs=0.05e-12)
    time, gates, threshold = pulse_gates([86] * 4, [2, 0, 0, 0])
    widths, errors = quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)
    assert errors["lo90"] == pytest.approx(-2e-12, abs=0.05e-12)


def test_swapped_gates_read_a_quarter_period_off():
    time, gates, threshold = pulse_gates([86] * 4, [0, 0, 0, 0])
    gates["lo90"], gates["lo180"] = gates["lo180"], gates["lo90"]
    widths, errors = quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)
    assert errors["lo90"] == pytest.approx(PERIOD / 4, abs=0.1e-12)
    assert errors["lo180"] == pytest.approx(-PERIOD / 4, abs=0.1e-12)
    assert errors["lo270"] == pytest.approx(0, abs=0.1e-12)


def test_q_gates_swapped_read_half_a_period_off():
    time, gates, threshold = pulse_gates([86] * 4, [0, 0, 0, 0])
    gates["lo90"], gates["lo270"] = gates["lo270"], gates["lo90"]
    widths, errors = quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)
    assert abs(errors["lo90"]) == pytest.approx(PERIOD / 2, abs=0.1e-12)
    assert abs(errors["lo270"]) == pytest.approx(PERIOD / 2, abs=0.1e-12)
    assert errors["lo180"] == pytest.approx(0, abs=0.1e-12)


def test_gate_with_two_pulses_a_period_fails():
    time, gates, threshold = pulse_gates([86] * 4, [0, 0, 0, 0])
    gates["lo180"] = np.maximum(gates["lo180"], np.roll(gates["lo180"], int(PERIOD / 2 / 0.5e-12)))
    with pytest.raises(MeasureError):
        quadrature.gate_windows(time, gates, threshold, 2.4e9, 2e-9, 7e-9)


def lo_table(path, widths_ps, errors_ps, swap=False):
    time, gates, threshold = pulse_gates(widths_ps, errors_ps)
    if swap:
        gates["lo90"], gates["lo180"] = gates["lo180"], gates["lo90"]
    write_table(path, {"time": time, **gates, "vth": threshold})


WINDOWS = ["windows", "--lo", "2.40e9", "--start", "2e-9", "--stop", "7e-9"]


def test_windows_command_picks_the_worst_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for widths in ([80, 90, 90, 90], [90, 90, 90, 80]):
        lo_table(tmp_path / "lo.dat", widths, [0, 0, 0, 0])
        assert main(WINDOWS) == 0
        figures = figures_from(capsys)
        assert figures["window_min_pct"] == pytest.approx(100 * 80e-12 * 2.4e9, abs=0.01)
        assert figures["window_max_pct"] == pytest.approx(100 * 90e-12 * 2.4e9, abs=0.01)
        assert figures["width_lo0_ps"] == pytest.approx(widths[0], abs=0.05)
        assert figures["width_lo270_ps"] == pytest.approx(widths[3], abs=0.05)
        # the narrow gate opens late and closes early by 5 ps, so the gaps around it grow by 5 ps
        assert figures["gap_ps"] == pytest.approx(PERIOD / 4 * 1e12 - 90, abs=0.1)


def test_windows_command_reads_the_centres(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo_table(tmp_path / "lo.dat", [86] * 4, [0, 1.2, -0.4, 0.6])
    assert main(WINDOWS) == 0
    figures = figures_from(capsys)
    assert figures["centre_lo90_ps"] == pytest.approx(1.2, abs=0.05)
    assert figures["centre_lo180_ps"] == pytest.approx(-0.4, abs=0.05)
    assert figures["centre_lo270_ps"] == pytest.approx(0.6, abs=0.05)


def test_windows_command_fails_on_a_swapped_order_after_its_centres(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo_table(tmp_path / "lo.dat", [86] * 4, [0, 0, 0, 0], swap=True)
    assert main(WINDOWS) == 1
    figures = figures_from(capsys)
    assert abs(figures["centre_lo90_ps"]) == pytest.approx(PERIOD / 4 * 1e12, abs=0.1)


def test_windows_command_fails_on_missing_garbled_and_thresholdless_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(WINDOWS) == 1
    (tmp_path / "lo.dat").write_text("time lo0 lo90 lo180 lo270 vth\n0 1 2 x 4 5\n")
    assert main(WINDOWS) == 1
    time, gates, threshold = pulse_gates([86] * 4, [0, 0, 0, 0])
    write_table(tmp_path / "lo.dat", {"time": time, **gates})
    assert main(WINDOWS) == 1
    write_table(tmp_path / "lo.dat", {"time": time, **gates, "vth": np.full_like(time, 1.5)})
    assert main(WINDOWS) == 1


# READINGS IN TWO WINDOWS

def settling_twotone(beat_early, beat_late, third_early=1.0, third_late=1.0, change=400e-9, step=4e-12,
                     stop=800e-9):
    """Two -30 dBm tones whose 2 MHz beat and third-order products step to other levels at the given time."""
    time = np.arange(0, stop + step / 2, step)
    vrf = 0.02 * (np.cos(2 * np.pi * 2.410e9 * time) + np.cos(2 * np.pi * 2.412e9 * time))
    early = time < change
    beat = np.where(early, beat_early, beat_late) * np.cos(2 * np.pi * 2e6 * time)
    third = np.where(early, third_early, third_late) * 1e-5 * (np.cos(2 * np.pi * 8e6 * time)
                                                               + np.cos(2 * np.pi * 14e6 * time))
    output = 0.05 * (np.cos(2 * np.pi * 10e6 * time) + np.cos(2 * np.pi * 12e6 * time)) + beat + third
    return {"time": time, "vi": output, "vq": output, "vrf": vrf}


TWO_WINDOWS = ["--rf", "2.410e9", "2.412e9", "--lo", "2.40e9", "--start", "200e-9", "--stop", "700e-9",
               "--second", "300e-9", "800e-9", "--output", "vi", "vq"]


def beat_reading(data, start, stop):
    return quadrature.second_order(data["time"], data["vi"], data["vrf"], (2.410e9, 2.412e9), 2.40e9, start, stop)[1]


def test_iip2_agrees_in_two_windows(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "twotone.dat", settling_twotone(5e-5, 5e-5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["iip2", *TWO_WINDOWS]) == 0
    figures = figures_from(capsys)
    assert figures["iip2_dbm"] == pytest.approx(-30 + 20 * np.log10(0.05 / 5e-5), abs=0.1)
    assert figures["iip2_window_difference_db"] == pytest.approx(0, abs=0.05)


def test_iip2_moving_between_windows_fails_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for early, late, sign in ((2e-5, 8e-5, -1), (8e-5, 2e-5, 1)):
        data = settling_twotone(early, late)
        write_table(tmp_path / "twotone.dat", data)
        assert main(["iip2", *TWO_WINDOWS]) == 1
        figures = figures_from(capsys)
        first, second = beat_reading(data, 200e-9, 700e-9), beat_reading(data, 300e-9, 800e-9)
        assert figures["iip2_dbm"] == pytest.approx(first, abs=0.01)
        assert figures["iip2_window_difference_db"] == pytest.approx(second - first, abs=0.01)
        assert sign * figures["iip2_window_difference_db"] > 1


def test_iip2_within_the_tolerance_passes(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "twotone.dat", settling_twotone(5e-5, 4.7e-5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["iip2", *TWO_WINDOWS]) == 0
    assert 0 < figures_from(capsys)["iip2_window_difference_db"] < 1


def test_iip3_moving_between_windows_fails_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the products grow in the second window alone, or shrink in the first window alone
    for early, late, change, sign in ((1.0, 30.0, 700e-9, -1), (30.0, 1.0, 300e-9, 1)):
        write_table(tmp_path / "twotone.dat", settling_twotone(5e-5, 5e-5, early, late, change=change))
        assert main(["twotone", *TWO_WINDOWS]) == 1
        assert sign * figures_from(capsys)["iip3_window_difference_db"] > 1
    write_table(tmp_path / "twotone.dat", settling_twotone(5e-5, 5e-5))
    assert main(["twotone", *TWO_WINDOWS]) == 0
    figures = figures_from(capsys)
    assert figures["iip3_dbm"] == pytest.approx(-30 + 20 * np.log10(0.05 / 1e-5) / 2, abs=0.1)
    assert figures["iip3_window_difference_db"] == pytest.approx(0, abs=0.05)


# SHORT READ

def test_phasor_command_reads_a_20_mhz_if_with_its_label(tmp_path, monkeypatch, capsys):
    data = iq_table(4.0, 0.02, 1.5, rf=2.42e9, stop=70e-9)
    data["vi"] = 6.3e-3 * 4.0 * np.cos(2 * np.pi * 20e6 * data["time"] + 0.4)
    data["vq"] = 6.3e-3 * 4.08 * np.cos(2 * np.pi * 20e6 * data["time"] + 0.4 - np.radians(91.5))
    write_table(tmp_path / "iq_quick.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["iq-phasors", "--rf", "2.42e9", "--lo", "2.40e9", "--start", "20e-9", "--stop", "70e-9"]
    assert main(arguments) == 0
    figures = figures_from(capsys)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.05)
    assert figures["irr_db"] == pytest.approx(quadrature.image_rejection_db(0.02, 1.5), abs=0.1)
    assert "gap_ps" not in figures
    assert main(arguments + ["--label", "late"]) == 0
    assert figures_from(capsys)["late_irr_db"] == pytest.approx(quadrature.image_rejection_db(0.02, 1.5), abs=0.1)
    assert main(arguments[:-1] + ["80e-9"]) == 1


def test_phasor_command_fails_without_its_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["iq-phasors", "--rf", "2.42e9", "--lo", "2.40e9", "--start", "20e-9", "--stop", "70e-9"]) == 1
