import numpy as np
import pytest

from measure import linearity, loop, tank, waveform
from measure.__main__ import conversion_gain, main
from measure.waveform import MeasureError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# TONES AND GAIN

def mixer_like(if_amplitude, rf_amplitude, step=2e-12, stop=300e-9):
    time = np.arange(0, stop + step / 2, step)
    vif = if_amplitude * np.cos(2 * np.pi * 10e6 * time + 0.3) + 0.02 * np.cos(2 * np.pi * 4.81e9 * time)
    vrf = rf_amplitude * np.sin(2 * np.pi * 2.41e9 * time) + 0.5 * rf_amplitude * np.sin(2 * np.pi * 7.23e9 * time)
    return {"time": time, "vif": vif, "vrf": vrf}


def test_tone_amplitude_of_a_known_sine():
    data = mixer_like(0.03, 0.006)
    value = waveform.tone(data["time"], data["vif"], 10e6, 100e-9, 300e-9)
    assert abs(value) == pytest.approx(0.03, rel=2e-3)


def test_gain_of_a_known_pair_and_its_sign():
    assert conversion_gain(mixer_like(0.02, 0.01), 2.41e9, 2.40e9, 100e-9, 300e-9) == pytest.approx(6.0206, abs=0.02)
    assert conversion_gain(mixer_like(0.01, 0.02), 2.41e9, 2.40e9, 100e-9, 300e-9) == pytest.approx(-6.0206, abs=0.02)


def test_tone_needs_the_whole_span():
    data = mixer_like(0.03, 0.006, stop=200e-9)
    with pytest.raises(MeasureError):
        waveform.tone(data["time"], data["vif"], 10e6, 100e-9, 300e-9)


# WINDOW AND SKEW

def gate_pair(delay, amplitude=0.55, bias=0.2, frequency=2.4e9):
    time = np.arange(0, 100e-9, 1e-12)
    positive = bias + amplitude * np.sin(2 * np.pi * frequency * time)
    negative = bias - amplitude * np.sin(2 * np.pi * frequency * (time - delay))
    return time, positive, negative


def test_window_of_a_sine_gate():
    time, positive, _ = gate_pair(0)
    threshold = np.full_like(time, 0.475)
    share = waveform.window(time, positive, threshold, 2.4e9, 20e-9, 90e-9)
    assert share == pytest.approx(np.arccos(0.275 / 0.55) / np.pi, abs=2e-3)


def test_skew_has_its_sign():
    for delay in (5e-12, -5e-12):
        time, positive, negative = gate_pair(delay)
        assert waveform.skew(time, positive, negative, 0.2, 2.4e9, 20e-9, 90e-9) == pytest.approx(delay, abs=0.2e-12)


# LOOPS

def self_biased_inverter(frequency, gm=8e-3, ro=3e3, rf=10e3, cgate=250e-15, cout=100e-15, cgd=20e-15, rsource=25.0, cin=1.5e-12):
    s = 2j * np.pi * frequency
    yf = 1 / rf + s * cgd
    ysource = 1 / (rsource + 1 / (s * cin))
    y11 = ysource + s * cgate + yf
    y12 = -yf
    y21 = gm - yf
    y22 = 1 / ro + s * cout + yf
    return y11, y12, y21, y22, gm, ro


def as_impedance(y11, y12, y21, y22):
    det = y11 * y22 - y12 * y21
    return y22 / det, -y12 / det, -y21 / det, y11 / det


def test_return_ratio_is_gm_ro_at_low_frequency():
    frequency = np.array([1e3])
    y11, y12, y21, y22, gm, ro = self_biased_inverter(frequency)
    admittance = loop.admittance(*as_impedance(y11, y12, y21, y22))
    ratio = loop.device_return_ratio(*admittance)
    assert ratio[0].real == pytest.approx(gm * ro, rel=1e-3)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 11, 4001)
    s = 2j * np.pi * frequency
    first, second = 2 * np.pi * 1e6, 2 * np.pi * 100e6
    ratio = 1000 / ((1 + s / first) * (1 + s / second))
    crossing = frequency[np.argmin(abs(abs(ratio) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 100e6))
    assert loop.phase_margin(frequency, ratio) == pytest.approx(expected, abs=0.3)
    assert expected < 40


def test_phase_margin_refuses_a_loop_under_one():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, 0.5 / (1 + 2j * np.pi * frequency / 1e6))


def test_peak_picks_the_largest_in_either_order():
    ratio = np.array([0.2, 0.5, 0.3])
    assert loop.peak_db(ratio) == pytest.approx(20 * np.log10(0.5))
    assert loop.peak_db(ratio[::-1]) == pytest.approx(20 * np.log10(0.5))


def test_loop_product_of_a_two_node_ring():
    # two diode loads coupled by transconductances 0.5 and 0.8 of them
    y11, y22 = 1e-4 + 0j, 2e-4 + 0j
    y12, y21 = -0.5 * 1e-4 + 0j, -0.8 * 2e-4 + 0j
    assert abs(loop.loop_product(y11, y12, y21, y22)) == pytest.approx(0.4)


# FILES

def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        waveform.load_table(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time vif\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        waveform.load_table(bad)
    short = tmp_path / "short.dat"
    short.write_text("time vif vrf\n0 1\n")
    with pytest.raises(MeasureError):
        waveform.load_table(short)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError):
        waveform.load_table(empty)


def test_conversion_command_prints_gain_and_window(tmp_path, monkeypatch, capsys):
    data = mixer_like(0.02, 0.01)
    time = data["time"]
    data["lop"] = 0.2 + 0.55 * np.sin(2 * np.pi * 2.40e9 * time)
    data["lon"] = 0.2 - 0.55 * np.sin(2 * np.pi * 2.40e9 * time)
    data["vth"] = np.full_like(time, 0.475)
    write_table(tmp_path / "conversion.dat", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["conversion", "--rf", "2.41e9", "--lo", "2.40e9", "--start", "100e-9", "--stop", "300e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(6.02, abs=0.02)
    assert float(printed["window_pct"]) == pytest.approx(100 * np.arccos(0.275 / 0.55) / np.pi, abs=0.3)
    assert float(printed["amp_v"]) == pytest.approx(0.55, abs=1e-3)


def test_conversion_command_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["conversion", "--rf", "2.41e9", "--lo", "2.40e9", "--start", "100e-9", "--stop", "300e-9"]) == 1


# LINEARITY

def test_available_power_of_minus_40_dbm():
    assert linearity.available_dbm(np.sqrt(8 * 50 * 1e-7)) == pytest.approx(-40, abs=1e-6)


def test_intercept_of_a_cubic():
    # y = x - x^3/3 with two tones of amplitude a: fundamental about a, product a^3/4
    amplitude = 0.01
    expected = -30 + 20 * np.log10(1 / (amplitude**2 / 4)) / 2
    assert linearity.intercept_dbm(-30, amplitude, amplitude**3 / 4) == pytest.approx(expected)


def test_twotone_picks_the_worse_side(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 601e-9, 2e-12)
    vrf = 0.02 * (np.cos(2 * np.pi * 2.410e9 * time) + np.cos(2 * np.pi * 2.412e9 * time))
    for low_product, high_product in ((1e-5, 4e-5), (4e-5, 1e-5)):
        vif = 0.05 * (np.cos(2 * np.pi * 10e6 * time) + np.cos(2 * np.pi * 12e6 * time))
        vif += low_product * np.cos(2 * np.pi * 8e6 * time) + high_product * np.cos(2 * np.pi * 14e6 * time)
        write_table(tmp_path / "twotone.dat", {"time": time, "vif": vif, "vrf": vrf})
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert main(["twotone", "--rf", "2.410e9", "2.412e9", "--lo", "2.40e9", "--start", "100e-9", "--stop", "600e-9"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        tone = linearity.available_dbm(0.02)
        assert float(printed["iip3_dbm"]) == pytest.approx(tone + 20 * np.log10(0.05 / 4e-5) / 2, abs=0.05)


def test_compression_point_between_steps_in_either_order():
    levels = [-40, -30, -20, -10]
    gains = [15.0, 14.9, 14.4, 12.9]
    point = linearity.compression_point(levels, gains)
    assert point == pytest.approx(-20 + 10 * (14.4 - 14.0) / (14.4 - 12.9))
    assert linearity.compression_point(levels[::-1], gains[::-1]) == pytest.approx(point)
    with pytest.raises(MeasureError):
        linearity.compression_point(levels[:2], gains[:2])


# TANK AND THE PLAN'S EXPRESSION

def test_plan_gain_of_round_numbers():
    # Gm 10 mS, no losses, RL equal to (8/pi^2) Zt: (2/pi) 10m 0.5 RL
    zt = 2000.0
    rl = 8 / np.pi**2 * zt
    assert tank.plan_gain(10e-3, 1.0, 1.0, rl, zt) == pytest.approx(2 / np.pi * 10e-3 * rl / 2)
    assert tank.plan_gain(10e-3, 0.5, 1.0, rl, zt) == pytest.approx(0.5 * tank.plan_gain(10e-3, 1.0, 1.0, rl, zt))


def test_resonance_of_a_parallel_rlc():
    frequency = np.linspace(1.5e9, 3.5e9, 401)
    s = 2j * np.pi * frequency
    inductance, capacitance, resistance = 43.5e-9, 97.8e-15, 5000.0
    impedance = 1 / (1 / resistance + 1 / (s * inductance) + s * capacitance)
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert tank.resonance(frequency, impedance) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(MeasureError):
        tank.resonance(frequency[:150], impedance[:150])


# COMMANDS ON WRITTEN FILES

def read_printed(capsys):
    return dict(line.split(" = ")[:2] for line in capsys.readouterr().out.splitlines())


def test_flatness_spread_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for amplitudes in ((0.02, 0.025, 0.03), (0.03, 0.025, 0.02)):
        for index, (rf, amplitude) in enumerate(zip((2.40e9, 2.44e9, 2.48e9), amplitudes), 1):
            time = np.arange(0, 201e-9, 2e-12)
            write_table(tmp_path / f"flatness{index}.dat", {
                "time": time,
                "vif": amplitude * np.cos(2 * np.pi * 10e6 * time),
                "vrf": 0.01 * np.cos(2 * np.pi * rf * time)})
        assert main(["flatness", "--rf", "2.40e9", "2.44e9", "2.48e9", "--intermediate", "10e6",
                     "--start", "100e-9", "--stop", "200e-9"]) == 0
        assert float(read_printed(capsys)["spread_db"]) == pytest.approx(20 * np.log10(1.5), abs=0.01)


def test_stability_command_on_a_known_inverter(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(3, 10, 701)
    y11, y12, y21, y22, gm, ro = self_biased_inverter(frequency)
    z11, z12, z21, z22 = as_impedance(y11, y12, y21, y22)
    for run, (first, second) in ((1, (z11, z21)), (2, (z12, z22))):
        write_table(tmp_path / f"gm_{run}.dat", {
            "frequency": frequency, "v1r": first.real, "v1i": first.imag, "v2r": second.real, "v2i": second.imag})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability", "--amplifier", "gm"]) == 0
    printed = read_printed(capsys)
    ratio = loop.device_return_ratio(y11, y12, y21, y22)
    assert float(printed["gm_dc_loop_db"]) == pytest.approx(20 * np.log10(gm * ro), abs=0.01)
    assert float(printed["gm_pm_deg"]) == pytest.approx(loop.phase_margin(frequency, ratio), abs=0.01)
    (tmp_path / "gm_2.dat").unlink()
    assert main(["stability", "--amplifier", "gm"]) == 1


def test_worst_margin_of_two_loops_in_either_order(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(3, 10, 701)
    margins = {}
    for stem, cout in (("fast", 100e-15), ("slow", 600e-15)):
        y11, y12, y21, y22, _, _ = self_biased_inverter(frequency, cout=cout)
        z11, z12, z21, z22 = as_impedance(y11, y12, y21, y22)
        for run, (first, second) in ((1, (z11, z21)), (2, (z12, z22))):
            write_table(tmp_path / f"{stem}_{run}.dat", {
                "frequency": frequency, "v1r": first.real, "v1i": first.imag, "v2r": second.real, "v2i": second.imag})
        margins[stem] = loop.phase_margin(frequency, loop.device_return_ratio(y11, y12, y21, y22))
    assert margins["slow"] < margins["fast"] - 5
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (["fast", "slow"], ["slow", "fast"]):
        assert main(["stability", "--amplifier", *order]) == 0
        assert float(read_printed(capsys)["worst_pm_deg"]) == pytest.approx(margins["slow"], abs=0.01)


def test_twotone_picks_the_worse_channel_in_either_order(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 601e-9, 2e-12)
    vrf = 0.02 * (np.cos(2 * np.pi * 2.410e9 * time) + np.cos(2 * np.pi * 2.412e9 * time))
    fundamentals = 0.05 * (np.cos(2 * np.pi * 10e6 * time) + np.cos(2 * np.pi * 12e6 * time))
    products = np.cos(2 * np.pi * 8e6 * time) + np.cos(2 * np.pi * 14e6 * time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for first, second in ((1e-5, 4e-5), (4e-5, 1e-5)):
        write_table(tmp_path / "twotone.dat", {"time": time, "vi": fundamentals + first * products,
                                               "vq": fundamentals + second * products, "vrf": vrf})
        assert main(["twotone", "--rf", "2.410e9", "2.412e9", "--lo", "2.40e9", "--start", "100e-9",
                     "--stop", "600e-9", "--output", "vi", "vq"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        tone = linearity.available_dbm(0.02)
        assert float(printed["iip3_dbm"]) == pytest.approx(tone + 20 * np.log10(0.05 / 4e-5) / 2, abs=0.05)
        assert float(printed["vi_iip3_low_dbm"]) == pytest.approx(tone + 20 * np.log10(0.05 / first) / 2, abs=0.05)


# WINDOW SPREAD OVER SAMPLES

def sample_folder(root, bench, values):
    """A signoff sim --out folder whose samples printed the given figures, one dict a sample."""
    for number, figures in enumerate(values, start=1):
        run = root / "spec" / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("No. of Data Rows : 10508\n")
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return root


def spread_table(capsys):
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        words = line.split()
        if words and words[0].startswith(("width_", "centre_")):
            rows[words[0]] = [float(word) for word in words[1:6]] + [words[6:] == ["over"]]
    return rows


def test_window_spread_of_known_samples(tmp_path, capsys):
    widths = [86.0, 87.0, 88.0, 89.0]
    centres = [0.1, -0.1, 0.1, -0.1]
    sample_folder(tmp_path, "lo_windows", [{"width_lo0_ps": width, "centre_lo90_ps": centre, "gap_ps": 17.0}
                                           for width, centre in zip(widths, centres)])
    assert main(["window-spread", str(tmp_path)]) == 0
    rows = spread_table(capsys)
    assert rows["width_lo0_ps"][:4] == pytest.approx([87.5, np.std(widths, ddof=1), 86.0, 89.0], abs=1e-3)
    assert rows["width_lo0_ps"][4] == 0.8 and rows["width_lo0_ps"][5]
    assert rows["centre_lo90_ps"][:2] == pytest.approx([0.0, np.std(centres, ddof=1)], abs=1e-3)
    assert rows["centre_lo90_ps"][4] == 0.6 and not rows["centre_lo90_ps"][5]
    assert "gap_ps" not in rows


def test_window_spread_of_two_folders(tmp_path, capsys):
    sample_folder(tmp_path / "a", "lo_windows", [{"width_lo0_ps": 86.0}, {"width_lo0_ps": 86.2}])
    sample_folder(tmp_path / "b", "lo25", [{"width_lo0_ps": 80.0}, {"width_lo0_ps": 84.0}])
    assert main(["window-spread", str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out
    assert "lo_windows at tt, 2 samples" in out and "lo25 at tt, 2 samples" in out
    assert "over_budget = 1" in out


def test_window_spread_fails_on_a_missing_sample(tmp_path):
    root = sample_folder(tmp_path / "gap", "lo_windows", [{"width_lo0_ps": 86.0}] * 3)
    for path in (root / "spec" / "lo_windows" / "tt_sample_2").iterdir():
        path.unlink()
    (root / "spec" / "lo_windows" / "tt_sample_2").rmdir()
    assert main(["window-spread", str(root)]) == 1
    root = sample_folder(tmp_path / "figure", "lo_windows", [{"width_lo0_ps": 86.0}, {}, {"width_lo0_ps": 86.1}])
    assert main(["window-spread", str(root)]) == 1
    assert main(["window-spread", str(tmp_path / "none")]) == 1
    root = sample_folder(tmp_path / "one", "lo_windows", [{"width_lo0_ps": 86.0}])
    assert main(["window-spread", str(root)]) == 1


# ONE DECK A TONE

ONE_TONE = """I/Q gain flatness, one tone
.param frf=2.40g
.param flo2={2*(frf-10meg)}
.control
tran 5p 120n 0 5p
wrdata iq_flatness.dat vi vq vrf
.endc
.end
"""


def test_one_tone_body_sets_its_tone_and_table():
    from measure import tones
    body = tones.one_tone_body(ONE_TONE, 2.48e9, 3)
    assert ".param frf=2.48e+09\n" in body
    assert ".param flo2={2*(frf-10meg)}" in body
    assert "wrdata iq_flatness3.dat vi vq vrf" in body
    assert "I/Q gain flatness" not in body
    assert ".end\n" not in body.replace(".endc", "")


def test_one_tone_body_refuses_a_deck_it_cannot_set():
    from measure import tones
    for text in (ONE_TONE.replace(".param frf=2.40g\n", ""),
                 ONE_TONE.replace(".param flo2", ".param frf=2.44g\n.param flo2"),
                 ONE_TONE.replace("wrdata iq_flatness.dat vi vq vrf", "print vi"),
                 ONE_TONE.replace(".endc", "wrdata other.dat vi\n.endc"),
                 ""):
        with pytest.raises(MeasureError):
            tones.one_tone_body(text, 2.44e9, 2)


def test_flatness_runs_fail_without_a_simulation_input(tmp_path, monkeypatch):
    deck = tmp_path / "one_tone.sp"
    deck.write_text(ONE_TONE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    arguments = ["iq-flatness-runs", "--deck", str(deck), "--rf", "2.40e9", "2.44e9", "--intermediate", "10e6",
                 "--start", "20e-9", "--stop", "120e-9"]
    assert main(arguments) == 1
    assert main(arguments[:2] + [str(tmp_path / "missing.sp")] + arguments[3:]) == 1
