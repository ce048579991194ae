import math
from pathlib import Path

import numpy as np
import pytest

from measure.intercept import im3_dbc, input_intercept
from measure.loop import middlebrook, phase_margin
from measure.post_noise import shares
from measure.spectrum import tone_amplitude
from measure.table import MeasureError, read_assignments, read_columns

CASES = Path(__file__).parent / "cases"


def two_tone(amplitudes, start=300e-9, stop=700e-9, step=0.05e-9):
    time = np.arange(start - 20e-9, stop + 1e-12, step)
    values = sum(a * np.cos(2 * np.pi * f * time + 0.3 * k)
                 for k, (f, a) in enumerate(amplitudes.items()))
    return time, values


# spectrum

def test_tone_amplitude_finds_small_product_beside_large_tones():
    time, values = two_tone({40e6: 0.19, 75e6: 0.15, 5e6: 1.7e-4})
    assert tone_amplitude(time, values, 5e6, 300e-9, 700e-9) == pytest.approx(1.7e-4, rel=2e-3)
    assert tone_amplitude(time, values, 40e6, 300e-9, 700e-9) == pytest.approx(0.19, rel=1e-4)


def test_tone_amplitude_sees_no_tone_that_is_absent():
    time, values = two_tone({40e6: 0.19, 75e6: 0.15})
    assert tone_amplitude(time, values, 5e6, 300e-9, 700e-9) < 1e-7


def test_tone_amplitude_refuses_swapped_window():
    time, values = two_tone({5e6: 1.0})
    with pytest.raises(MeasureError, match="follow"):
        tone_amplitude(time, values, 5e6, 700e-9, 300e-9)


def test_tone_amplitude_refuses_window_outside_data():
    time, values = two_tone({5e6: 1.0})
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(time, values, 5e6, 300e-9, 900e-9)


def test_tone_amplitude_refuses_fractional_periods():
    time, values = two_tone({5e6: 1.0})
    with pytest.raises(MeasureError, match="whole number"):
        tone_amplitude(time, values, 6e6, 300e-9, 700e-9)


def test_tone_amplitude_refuses_time_running_backwards():
    time, values = two_tone({5e6: 1.0})
    with pytest.raises(MeasureError, match="increasing"):
        tone_amplitude(time[::-1], values, 5e6, 300e-9, 700e-9)


# loop gain

def two_pole(frequency, dc=1000.0, first=1e6, second=100e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 2000)
    loop = two_pole(frequency, second=1e9)
    margin, crossover = phase_margin(frequency, loop)
    exact_f = frequency[np.argmin(abs(abs(loop) - 1))]
    exact_pm = 180 - math.degrees(math.atan(exact_f / 1e6) + math.atan(exact_f / 1e9))
    assert crossover == pytest.approx(exact_f, rel=0.01)
    assert margin == pytest.approx(exact_pm, abs=0.3)
    assert 40 < margin < 60


def test_phase_margin_refuses_inverted_loop():
    frequency = np.logspace(3, 10, 500)
    with pytest.raises(MeasureError, match="swapped sign"):
        phase_margin(frequency, -two_pole(frequency))


def test_phase_margin_refuses_loop_without_crossing():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(frequency))


def test_phase_margin_refuses_descending_frequency():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(frequency[::-1], two_pole(frequency))


def crossing_pair(low_margin_first):
    """A loop that falls through unity twice, with unequal margins."""
    frequency = np.logspace(5, 10, 4000)
    magnitude = np.interp(np.log10(frequency), [5, 6, 6.5, 7.5, 8, 10], [10, 0.8, 1.5, 1.5, 0.8, 0.01])
    near, far = (-150.0, -100.0) if low_margin_first else (-100.0, -150.0)
    phase = np.where(frequency < 2e5, 0.0, np.where(frequency < 1e7, near, far))
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_picks_worst_crossing_in_either_order():
    frequency, loop = crossing_pair(low_margin_first=True)
    first = phase_margin(frequency, loop)
    frequency, loop = crossing_pair(low_margin_first=False)
    second = phase_margin(frequency, loop)
    assert first[0] == pytest.approx(30, abs=0.5) and first[1] < 1e7
    assert second[0] == pytest.approx(30, abs=0.5) and second[1] > 1e7


def test_middlebrook_recovers_loaded_loop():
    frequency = np.logspace(3, 9, 50)
    gain = two_pole(frequency)
    source, load = 50.0 + 0 * frequency, 1 / (1j * 2 * np.pi * frequency * 1e-12)
    tv = gain + source / load
    ti = (1 + gain) * load / source
    expected = gain * load / (load + source)
    assert np.allclose(middlebrook(tv, ti), expected, rtol=1e-9)


# intercept

def test_im3_dbc_known_value():
    assert im3_dbc(1e-6, 2000.0, 0.3e-3) == pytest.approx(115.563, abs=1e-3)


def test_im3_dbc_follows_product_and_transimpedance():
    base = im3_dbc(1e-6, 2000.0, 0.3e-3)
    assert im3_dbc(2e-6, 2000.0, 0.3e-3) == pytest.approx(base - 6.0206, abs=1e-3)
    assert im3_dbc(1e-6, 4000.0, 0.3e-3) == pytest.approx(base + 6.0206, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan"), None])
def test_im3_dbc_refuses_bad_product(bad):
    with pytest.raises(MeasureError):
        im3_dbc(bad, 2000.0, 0.3e-3)


def test_input_intercept_half_the_rejection_above_the_tone():
    assert input_intercept(0.3e-3, 60.0) == pytest.approx(0.3e-3 * 10 ** 1.5)
    assert input_intercept(0.3e-3, 40.0) == pytest.approx(3e-3)


# readers

def test_read_columns_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_columns(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["empty.dat", "header_only.dat"])
def test_read_columns_refuses_empty_table(name):
    with pytest.raises(MeasureError, match="no data"):
        read_columns(CASES / name)


def test_read_columns_refuses_garbled_rows():
    with pytest.raises(MeasureError, match="fields"):
        read_columns(CASES / "garbled.dat")


def test_read_columns_keeps_both_halves_of_complex_vector(tmp_path):
    path = tmp_path / "complex.dat"
    path.write_text(" frequency h h\n 1e6 0.5 -0.25\n")
    columns = read_columns(path)
    assert columns["h"] == [0.5] and columns["h_2"] == [-0.25]


def test_read_assignments_refuses_garbled_line():
    with pytest.raises(MeasureError, match="name = value"):
        read_assignments(CASES / "noise_garbled.txt")


# noise shares

def test_noise_shares_refer_each_group_to_the_input():
    parts = shares(read_assignments(CASES / "noise_parts.txt"))
    assert parts["source"] == pytest.approx(6e-12)
    assert parts["ota"] == pytest.approx(8e-12)
    assert parts["network"] == 0


def test_noise_shares_refuse_device_of_no_group():
    with pytest.raises(MeasureError, match="no group"):
        shares(read_assignments(CASES / "noise_stray.txt"))


def test_read_assignments_keeps_names_with_spaces():
    values = read_assignments(CASES / "noise_parts.txt")
    assert values["onoise_n.xdut.xnet.xrfp.nr1_body 1/f noise"] == 0.0


# post scripts on files as the benches write them

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_post_loop_prints_margin_of_written_loop(tmp_path, capsys):
    from measure import post_loop
    frequency = np.logspace(5, 9.5, 300)
    gain = two_pole(frequency, second=1e9)
    source, load = 20.0, 1 / (1j * 2 * np.pi * frequency * 5e-12)
    tv, ti = gain + source / load, (1 + gain) * load / source
    write_table(tmp_path / "loop.dat", ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"],
                zip(frequency, tv.real, tv.imag, ti.real, ti.imag))
    loop = gain * load / (load + source)
    post_loop.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margin, crossover = phase_margin(frequency, loop)
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.01)
    assert float(printed["ugf_mhz"]) == pytest.approx(crossover / 1e6, abs=0.01)


def test_post_loop_refuses_missing_file(tmp_path):
    from measure import post_loop
    with pytest.raises(MeasureError, match="no such file"):
        post_loop.main(tmp_path)


def write_im3_tones(folder, f1=40e6, f2=75e6, start=300e-9, window=400e-9):
    lines = [f"{name} = {value:.10e}" for name, value in (("f1", f1), ("f2", f2), ("start", start), ("window", window))]
    (folder / "im3_tones.txt").write_text("\n".join(lines) + "\n")


def write_im3_run(folder, product_volts, zt_ohm=1900.0, f1=40e6, f2=75e6, window=400e-9):
    product = 2 * f1 - f2
    write_im3_tones(folder, f1, f2, window=window)
    write_table(folder / "im3_ac.dat", ["frequency", "zt_re", "zt_im"], [(product, 0.0, -zt_ohm)])
    time, vout = two_tone({f1: 0.25, f2: 0.15, product: product_volts}, start=300e-9, stop=300e-9 + window)
    half = vout / 2
    current = np.cos(2 * np.pi * f1 * time) * 0.3e-3
    switch = 0.4e-3 * np.cos(2 * np.pi * f1 * time) - 0.2e-3 * np.cos(2 * np.pi * f2 * time)
    drain = 6e-3 * np.cos(2 * np.pi * f1 * time + 0.2) + 5e-3 * np.cos(2 * np.pi * f2 * time)
    write_table(folder / "im3_tran.dat", ["time", "vout", "vop", "von", "iop", "ion", "iswitch", "vswitch"],
                zip(time, vout, 0.5 + half, 0.5 - half, current, -current, switch, drain))


def post_im3_figures(folder, capsys):
    from measure import post_im3
    post_im3.main(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_post_im3_refers_product_through_transimpedance(tmp_path, capsys):
    write_im3_run(tmp_path, product_volts=1.9e-4)
    printed = post_im3_figures(tmp_path, capsys)
    # 0.19 mV over 1900 Ohm is 0.1 uA, 69.54 dB below 0.3 mA
    assert printed["im3_dbc"] == pytest.approx(69.54, abs=0.05)
    assert printed["zt_product_dbohm"] == pytest.approx(20 * math.log10(1900), abs=0.01)
    assert printed["tone1_out_mv"] == pytest.approx(250, abs=0.05)
    assert printed["stage3_peak_ma"] == pytest.approx(0.3, abs=0.005)


def test_post_im3_prints_the_switch_current_and_voltage(tmp_path, capsys):
    write_im3_run(tmp_path, product_volts=1.9e-4)
    printed = post_im3_figures(tmp_path, capsys)
    assert printed["switch_peak_ma"] == pytest.approx(0.6, abs=0.002)
    assert printed["switch_vds_f1_mv"] == pytest.approx(6.0, abs=0.01)
    assert printed["switch_vds_f2_mv"] == pytest.approx(5.0, abs=0.01)


def test_post_im3_follows_the_tones_and_window_of_the_run(tmp_path, capsys):
    # the narrow setting: 40 and 79 MHz, product at 1 MHz, 1 us from 300 ns
    write_im3_run(tmp_path, product_volts=1.9e-4, f1=40e6, f2=79e6, window=1e-6)
    printed = post_im3_figures(tmp_path, capsys)
    assert printed["im3_dbc"] == pytest.approx(69.54, abs=0.05)
    assert printed["tone2_out_mv"] == pytest.approx(150, abs=0.05)
    assert printed["switch_vds_f2_mv"] == pytest.approx(5.0, abs=0.01)


def test_post_im3_takes_the_product_from_the_tones_file(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4, f1=40e6, f2=79e6, window=1e-6)
    write_im3_tones(tmp_path, f2=75e6, window=1e-6)
    with pytest.raises(MeasureError, match="expected one point at 5e"):
        post_im3.main(tmp_path)


def test_post_im3_reads_the_tones_as_ngspice_prints_them():
    from measure.post_im3 import read_two_tone
    test = read_two_tone(CASES / "im3_tones_narrow.txt")
    assert test.tones == (40e6, 79e6)
    assert test.product == pytest.approx(1e6)
    assert test.window == pytest.approx((300e-9, 1.3e-6))


def test_post_im3_refuses_a_run_without_its_tones(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    (tmp_path / "im3_tones.txt").unlink()
    with pytest.raises(MeasureError, match="im3_tones.txt: no such file"):
        post_im3.main(tmp_path)


def test_post_im3_refuses_tones_without_a_window(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    (tmp_path / "im3_tones.txt").write_text("f1 = 4.0e+07\nf2 = 7.5e+07\nstart = 3.0e-07\n")
    with pytest.raises(MeasureError, match="no value for window"):
        post_im3.main(tmp_path)


@pytest.mark.parametrize("tones, message", [((75e6, 40e6), "no product"), ((40e6, 80e6), "no product"),
                                            ((40e6, float("nan")), "positive finite")])
def test_post_im3_refuses_tones_that_give_no_product(tones, message):
    from measure.post_im3 import TwoTone
    with pytest.raises(MeasureError, match=message):
        TwoTone(*tones, 300e-9, 400e-9)


def test_post_im3_refuses_a_window_that_cuts_a_tone(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    write_im3_tones(tmp_path, window=350e-9)
    with pytest.raises(MeasureError, match="whole number of periods"):
        post_im3.main(tmp_path)


def test_post_im3_refuses_ac_point_off_the_product(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    write_table(tmp_path / "im3_ac.dat", ["frequency", "zt_re", "zt_im"], [(10e6, 1900.0, 0.0)])
    with pytest.raises(MeasureError, match="expected one point"):
        post_im3.main(tmp_path)


def test_post_im3_refuses_table_without_output(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    write_table(tmp_path / "im3_tran.dat", ["time", "vop"], [(300e-9, 0.5), (700e-9, 0.5)])
    with pytest.raises(MeasureError, match="no column 'vout'"):
        post_im3.main(tmp_path)


def test_post_im3_refuses_a_run_without_the_switch(tmp_path):
    from measure import post_im3
    write_im3_run(tmp_path, product_volts=1.9e-4)
    time, vout = two_tone({40e6: 0.25, 75e6: 0.15, 5e6: 1.9e-4})
    write_table(tmp_path / "im3_tran.dat", ["time", "vout", "vop", "von", "iop", "ion"],
                ((t, v, 0.5, 0.5, 0.0, 0.0) for t, v in zip(time, vout)))
    with pytest.raises(MeasureError, match="no column 'iswitch'"):
        post_im3.main(tmp_path)


def test_post_script_exits_non_zero_on_bad_input(tmp_path, monkeypatch):
    from measure import post_loop
    from measure.table import run_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(post_loop.main, "post_loop")
    assert "post_loop" in str(stop.value) and "no such file" in str(stop.value)
