"""Tests of the testbench measurements on signals of known answer."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from potq import MeasureError, measure, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "osc.sp"

STEP = 0.2e-9
FREQ = 20e6
AMP = 100e-6
TAU = 0.3e-6
SETTLE_90 = TAU * math.log(10)


# signal builders

def time_grid(stop=4e-6, step=STEP):
    return np.arange(int(round(stop / step)) + 1) * step


def edge(t, at, high=1.2, rise=1e-9):
    """A ramp from 0 to `high` centred on `at`."""
    return high * np.clip((t - at) / rise + 0.5, 0.0, 1.0)


def rising_envelope(t, onset, amplitude=AMP, tau=TAU):
    return np.where(t > onset, amplitude * (1 - np.exp(-np.maximum(t - onset, 0) / tau)), 0.0)


def osc_signals(t, lag_deg=90.0, amp2=AMP, onset=0.1e-6, en_at=0.1e-6, freq=FREQ):
    envelope = rising_envelope(t, onset) / AMP
    angle = 2 * math.pi * freq * t
    return {
        "en": edge(t, en_at),
        "io1": AMP * envelope * np.cos(angle),
        "io2": amp2 * envelope * np.cos(angle - math.radians(lag_deg)),
        "idd": np.full_like(t, 1.2e-3),
        "xp": 0.4 + 0.01 * np.sin(angle),
        "itail": 20e-6 * (1 + 0.002 * np.cos(2 * angle)),
    }


def window_of(t, *signals):
    mask = measure.last_window(t)
    return (t[mask],) + tuple(x[mask] for x in signals)


def steady_pair(freq=FREQ, lag_deg=90.0, amp2=AMP):
    t = time_grid(1e-6)
    angle = 2 * math.pi * freq * t + 0.3
    return t, AMP * np.cos(angle), amp2 * np.cos(angle - math.radians(lag_deg))


def second_order(tau, overshoot):
    """Unit step response of a second-order system with the given fractional overshoot."""
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    omega = 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2)
    tau = np.maximum(tau, 0)
    response = 1 - np.exp(-zeta * omega * tau) * (
        np.cos(damped * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * tau))
    return np.where(tau > 0, response, 0.0)


def agc_signals(initial=AMP, final=1.1 * AMP, overshoot=0.2, step_at=4e-6):
    t = time_grid(8e-6)
    amplitude = initial + (final - initial) * second_order(t - step_at, overshoot)
    iref = np.where(t < step_at, 10e-6, 11e-6)
    return t, amplitude * np.cos(2 * math.pi * FREQ * t), iref


# wrdata files and post runs

def write_wrdata(path, scale, axis, columns):
    names = [scale]
    data = [axis]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15s}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(data), fmt="%.8e", delimiter="  ")


def run_post(module, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", f"potq.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_refused(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


@pytest.fixture(scope="module")
def good_osc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osc_good")
    t = time_grid()
    write_wrdata(folder / "osc.txt", "time", t, osc_signals(t))
    return folder


# frequency

@pytest.mark.parametrize("freq", [20e6, 17.3e6])
def test_frequency(freq):
    t, io1, _ = steady_pair(freq)
    assert abs(measure.freq_mhz(t, io1) * 1e6 / freq - 1) < 1e-4


def test_frequency_tolerance_catches_factor_of_two():
    t, io1, _ = steady_pair(2 * FREQ)
    assert abs(measure.freq_mhz(t, io1) * 1e6 / FREQ - 1) > 1e-4


def test_too_few_cycles_is_no_oscillation():
    t, io1, io2 = steady_pair(8e6)
    assert measure.oscillates(t, io1, io2) == 0


# amplitude and phase

def test_quadrature_reads_zero():
    t, io1, io2 = steady_pair(lag_deg=90.0, amp2=0.97 * AMP)
    assert abs(measure.phase_err_deg(t, io1, io2)) < 0.01
    assert abs(measure.amp_ua(t, io1, io1) - 100.0) < 0.01
    assert abs(measure.amp_ratio(t, io1, io2) - 0.97) < 1e-4
    assert measure.oscillates(t, io1, io2) == 1


@pytest.mark.parametrize("lag, expected", [(88.0, -2.0), (92.0, 2.0)])
def test_phase_sign(lag, expected):
    # 88 degrees of lag is 2 degrees short of quadrature and reads -2
    t, io1, io2 = steady_pair(lag_deg=lag)
    assert abs(measure.phase_err_deg(t, io1, io2) - expected) < 0.01


def test_leading_io2_reads_180():
    t, io1, io2 = steady_pair(lag_deg=-90.0)
    assert abs(abs(measure.phase_err_deg(t, io1, io2)) - 180.0) < 0.01
    assert measure.oscillates(t, io1, io2) == 0


def test_leading_io2_post_prints_only_oscillates(tmp_path):
    t = time_grid()
    write_wrdata(tmp_path / "osc.txt", "time", t, osc_signals(t, lag_deg=-90.0))
    result = run_post("osc_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "oscillates = 0\n"


def test_wrap_range():
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(190.0) == -170.0
    assert measure.wrap_deg(-90.0) == -90.0


# distortion

def test_thd_clean_sine():
    t, io1, _ = steady_pair()
    assert measure.thd_pct(t, io1) < 0.001


def test_thd_third_harmonic():
    t = time_grid(1e-6)
    angle = 2 * math.pi * FREQ * t
    io1 = AMP * (np.cos(angle) + 0.01 * np.cos(3 * angle + 0.7))
    assert abs(measure.thd_pct(t, io1) - 1.0) < 0.02


# envelope

@pytest.mark.parametrize("change", [0.02, -0.02])
def test_moving_envelope_refused(change):
    t = time_grid(1e-6)
    io1 = AMP * (1 + change * t / t[-1]) * np.cos(2 * math.pi * FREQ * t)
    with pytest.raises(MeasureError, match="envelope moves"):
        measure.steady_amplitude(t, io1)
    with pytest.raises(MeasureError):
        measure.oscillates(t, io1, io1)


def test_steady_envelope_accepted():
    t, io1, _ = steady_pair()
    amplitude, period = measure.steady_amplitude(t, io1)
    assert abs(amplitude / AMP - 1) < 1e-4
    assert abs(period * FREQ - 1) < 1e-6


def test_growing_record_refused_by_post(tmp_path):
    t = time_grid()
    signals = osc_signals(t)
    growth = 1 + 0.02 * (t - 3e-6) / 1e-6
    signals["io1"] = signals["io1"] * growth
    signals["io2"] = signals["io2"] * growth
    write_wrdata(tmp_path / "osc.txt", "time", t, signals)
    assert_refused(run_post("osc_post", tmp_path))


# settling

def test_settle_from_en_edge():
    t = time_grid()
    onset = 0.4e-6
    late = osc_signals(t, onset=onset, en_at=0.4e-6)
    early = osc_signals(t, onset=onset, en_at=0.1e-6)
    late_us = measure.settle_us(t, late["en"], late["io1"])
    early_us = measure.settle_us(t, early["en"], early["io1"])
    assert abs(late_us - SETTLE_90 * 1e6) < 0.01
    assert abs(early_us - late_us - 0.3) < 0.002


def test_settle_takes_the_last_excursion():
    t = time_grid()
    signals = osc_signals(t)
    dip = np.where((t > 1.5e-6) & (t < 1.7e-6), 0.8, 1.0)
    settled = measure.settle_us(t, signals["en"], signals["io1"] * dip)
    assert abs(settled - 1.6) < 0.06


def test_settle_needs_en_edge():
    t = time_grid()
    signals = osc_signals(t)
    with pytest.raises(MeasureError):
        measure.settle_us(t, np.full_like(t, 1.2), signals["io1"])


def reenable_signals(t, off_at=3e-6, on_at=3.5e-6, delay=0.2e-6):
    """Two enables: io1 grows from the first, is off while en is low, and grows again
    `delay` after en returns."""
    signals = osc_signals(t)
    first = rising_envelope(t, 0.1e-6) * (t < off_at)
    second = rising_envelope(t, on_at + delay)
    signals["en"] = edge(t, 0.1e-6) - edge(t, off_at) + edge(t, on_at)
    signals["io1"] = (first + second) * np.cos(2 * math.pi * FREQ * t)
    signals["io2"] = (first + second) * np.sin(2 * math.pi * FREQ * t)
    return signals


def test_en_edges_in_order():
    t = time_grid(7.4e-6)
    signals = reenable_signals(t, on_at=3.02e-6)
    edges = measure.en_edges(t, signals["en"])
    assert np.allclose(edges, [0.1e-6, 3.02e-6], atol=1e-11)


@pytest.mark.parametrize("delay", [0.2e-6, 0.6e-6])
def test_settle_from_last_en_edge(delay):
    t = time_grid(7.4e-6)
    signals = reenable_signals(t, delay=delay)
    last = measure.settle_us(t, signals["en"], signals["io1"], edge=-1)
    assert abs(last - (SETTLE_90 + delay) * 1e6) < 0.01


def test_idd_and_xp():
    t = time_grid(1e-6)
    idd = 1.2e-3 + 0.1e-3 * np.sin(2 * math.pi * FREQ * t)
    xp = 0.5 - 0.2 * np.exp(-((t - 0.6e-6) / 1e-8) ** 2)
    assert abs(measure.idd_ma(t, idd) - 1.2) < 1e-4
    assert abs(measure.xp_min_v(xp) - 0.3) < 1e-6
    assert abs(measure.xp_min_v(xp[::-1]) - 0.3) < 1e-6


@pytest.mark.parametrize("offsets", [(3e-6, -12e-6), (-12e-6, 3e-6)])
def test_output_dc(offsets):
    t, io1, io2 = steady_pair()
    assert abs(measure.dc_ua(t, io1, io1 + offsets[0]) - 1e6 * offsets[0]) < 0.01
    assert abs(measure.dc_ua(t, io1, io2 + offsets[1]) - 1e6 * offsets[1]) < 0.01


@pytest.mark.parametrize("second, third", [(0.005, 0.002), (0.002, 0.005)])
def test_tail_ripple_takes_largest_harmonic(second, third):
    t, io1, _ = steady_pair()
    phase = 2 * math.pi * FREQ * t + 0.3
    tail = 20e-6 * (1 + second * np.cos(2 * phase) + third * np.sin(3 * phase + 1))
    assert abs(measure.ripple_pct(t, io1, tail) - 100 * max(second, third)) < 0.002


def test_tail_ripple_at_the_fundamental():
    t, io1, _ = steady_pair()
    tail = 20e-6 + 0.1e-6 * io1 / AMP
    assert abs(measure.ripple_pct(t, io1, tail) - 0.5) < 0.002


def test_tail_ripple_needs_a_bias():
    t, io1, _ = steady_pair()
    with pytest.raises(MeasureError, match="not a bias current"):
        measure.ripple_pct(t, io1, -20e-6 + 0 * t)


def test_supply_current_before_enable():
    t = time_grid(1e-6)
    en = edge(t, 0.3e-6)
    idd = np.where(t < 0.3e-6, 2e-6, 1.2e-3)
    assert abs(measure.idd_off_ua(t, en, idd) - 2.0) < 1e-6
    with pytest.raises(MeasureError, match="no rising edge"):
        measure.idd_off_ua(t, 1.2 - en, idd)
    with pytest.raises(MeasureError, match="too early"):
        measure.idd_off_ua(t, edge(t, 0.03e-6), idd)


def test_good_osc_post(good_osc):
    figures = figures_of(run_post("osc_post", good_osc))
    assert figures["oscillates"] == 1
    assert abs(figures["freq_mhz"] - 20.0) < 0.002
    assert abs(figures["io1_amp_ua"] - 100.0) < 0.05
    assert abs(figures["amp_ratio"] - 1.0) < 1e-3
    assert abs(figures["phase_err_deg"]) < 0.05
    assert figures["thd_pct"] < 0.01
    assert abs(figures["settle_us"] - SETTLE_90 * 1e6) < 0.01
    assert abs(figures["idd_ma"] - 1.2) < 1e-6
    assert abs(figures["xp_min_v"] - 0.39) < 1e-4
    assert abs(figures["io1_dc_ua"]) < 0.01
    assert abs(figures["idd_off_ua"] - 1200) < 0.01


def test_good_inner_post(tmp_path):
    t = time_grid()
    signals = osc_signals(t)
    write_wrdata(tmp_path / "inner.txt", "time", t, {"io1": signals["io1"], "itail": signals["itail"]})
    figures = figures_of(run_post("inner_post", tmp_path))
    assert abs(figures["tail_ripple_pct"] - 0.2) < 0.005


def test_still_osc_post_prints_zero(tmp_path):
    t = time_grid()
    signals = osc_signals(t)
    signals["io1"] = np.full_like(t, 2e-6)
    write_wrdata(tmp_path / "osc.txt", "time", t, signals)
    result = run_post("osc_post", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "oscillates = 0\n"


def test_good_reenable_post(tmp_path):
    t = time_grid(7.4e-6)
    write_wrdata(tmp_path / "reenable.txt", "time", t, reenable_signals(t, delay=0.5e-6))
    figures = figures_of(run_post("reenable_post", tmp_path))
    assert figures["oscillates"] == 1
    assert abs(figures["settle_us"] - (SETTLE_90 + 0.5e-6) * 1e6) < 0.01
    assert abs(figures["io1_amp_ua"] - 100.0) < 0.05


def test_reenable_post_needs_two_en_edges(tmp_path):
    t = time_grid(7.4e-6)
    signals = reenable_signals(t)
    signals["en"] = edge(t, 0.1e-6)
    write_wrdata(tmp_path / "reenable.txt", "time", t, signals)
    result = run_post("reenable_post", tmp_path)
    assert_refused(result)
    assert "rises 1 times" in result.stderr


# amplitude loop

@pytest.mark.parametrize("final", [1.1 * AMP, AMP / 1.1])
def test_overshoot_relative_to_step(final):
    t, io1, iref = agc_signals(final=final)
    assert abs(measure.overshoot_pct(t, io1, iref) - 20.0) < 1.0
    assert abs(measure.agc_step_pct(t, io1, iref) - 100 * (final / AMP - 1)) < 0.05


def test_small_step_undecided():
    t, io1, iref = agc_signals(final=1.01 * AMP)
    with pytest.raises(MeasureError, match="below the 2%"):
        measure.overshoot_pct(t, io1, iref)


def test_agc_post(tmp_path):
    t, io1, iref = agc_signals()
    write_wrdata(tmp_path / "agc.txt", "time", t, {"io1": io1, "iref": iref})
    figures = figures_of(run_post("agc_post", tmp_path))
    assert abs(figures["overshoot_pct"] - 20.0) < 1.0
    assert abs(figures["agc_step_pct"] - 10.0) < 0.05


# bias start-up

def bias_signals(vdd_90, en_50, onset):
    t = time_grid(5e-6, 1e-9)
    vdd = 1.2 * np.clip(t / (vdd_90 / 0.9), 0, 1)
    en = edge(t, en_50, rise=10e-9)
    ibias = 10e-6 * (1 - np.exp(-np.maximum(t - onset, 0) / 0.1e-6))
    return t, vdd, en, ibias


@pytest.mark.parametrize("vdd_90, en_50", [(0.9e-6, 1.5e-6), (1.5e-6, 0.9e-6)])
def test_start_from_later_reference(vdd_90, en_50):
    t, vdd, en, ibias = bias_signals(vdd_90, en_50, onset=1.6e-6)
    expected = 1.6 - 1.5 + 0.1 * math.log(10)
    assert abs(measure.start_us(t, vdd, en, ibias) - expected) < 0.002


def test_start_never_reached():
    t, vdd, en, ibias = bias_signals(0.9e-6, 0.5e-6, onset=1.0e-6)
    ibias = ibias * np.where(t > 4.8e-6, 0.0, 1.0)
    with pytest.raises(MeasureError, match="ends below"):
        measure.start_us(t, vdd, en, ibias)


def test_start_dead_bias():
    t, vdd, en, ibias = bias_signals(0.9e-6, 0.5e-6, onset=1.0e-6)
    with pytest.raises(MeasureError, match="1 nA"):
        measure.start_us(t, vdd, en, ibias * 1e-5)


# differencing unit, AC

FREQS = np.logspace(3, 9, 6 * 50 + 1)


@pytest.mark.parametrize("rising", [True, False])
def test_rin_takes_largest_in_band(rising):
    # |Z| keeps rising past 60 MHz, where it must not count
    shape = FREQS / 60e6 if rising else 1 - np.log10(FREQS) / 8
    z = (40 + 30 * shape) * np.exp(1j * 0.3)
    expected = 70.0 if rising else 40 + 30 * (1 - 3 / 8)
    assert abs(measure.rin_ohm(FREQS, z) - expected) < 0.01


def test_rin_needs_band():
    with pytest.raises(MeasureError):
        measure.rin_ohm(FREQS[FREQS < 50e6], np.ones(np.count_nonzero(FREQS < 50e6)))


def test_phase_margin_two_poles():
    s = 1j * FREQS
    loop = 100 / ((1 + s / 1e6) * (1 + s / 200e6))
    grid = np.logspace(7, 9, 200001)
    exact = 100 / np.abs((1 + 1j * grid / 1e6) * (1 + 1j * grid / 200e6))
    crossing = grid[np.argmin(np.abs(exact - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 200e6))
    assert abs(measure.pm_deg(FREQS, loop) - expected) < 0.2


@pytest.mark.parametrize("low_pm, high_pm", [(50.0, 70.0), (70.0, 50.0)])
def test_phase_margin_first_crossing(low_pm, high_pm):
    decade = np.log10(FREQS)
    magnitude = 10 ** (np.cos(2 * math.pi * (decade - 3) / 2.5) + 0.2)
    first = FREQS[np.argmax(magnitude < 1)]
    phase = np.where(FREQS < first * 3, low_pm - 180, high_pm - 180)
    loop = magnitude * np.exp(1j * np.radians(phase))
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) >= 2
    assert abs(measure.pm_deg(FREQS, loop) - low_pm) < 1e-9


def test_phase_margin_refusals():
    with pytest.raises(MeasureError, match="starts below 1"):
        measure.pm_deg(FREQS, 0.5 / (1 + 1j * FREQS / 1e6))
    with pytest.raises(MeasureError, match="never falls"):
        measure.pm_deg(FREQS, 10 / (1 + 1j * FREQS / 1e12))


@pytest.mark.parametrize("sign", [1, -1])
def test_io2_lag(sign):
    h = sign * 2e-3 / (1 + 1j * FREQS / 100e6)
    assert abs(measure.lag_deg(FREQS, h) - math.degrees(math.atan(0.2))) < 0.01


@pytest.mark.parametrize("resistance", [150e3, 600e3])
def test_z_resistance(resistance):
    z = 1 / (1 / resistance + 2j * math.pi * FREQS * 2e-12)
    assert abs(measure.rz_kohm(FREQS, z) - 1e-3 * resistance) < 1e-3 * resistance * 1e-3


def test_z_resistance_refusals():
    with pytest.raises(MeasureError, match="not a loss"):
        measure.rz_kohm(FREQS, 1 / (-1e-6 + 2j * math.pi * FREQS * 2e-12))
    with pytest.raises(MeasureError, match="does not reach"):
        measure.rz_kohm(FREQS[FREQS < 10e6], 1 / (1e-6 + 2j * math.pi * FREQS[FREQS < 10e6] * 2e-12))


def test_cdu_post(tmp_path):
    s = 1j * FREQS
    columns = {
        "zp": 40 + 0.5 * s / 1e6,
        "zn": 45 + 0.4 * s / 1e6,
        "tp": 100 / ((1 + s / 1e6) * (1 + s / 200e6)),
        "tn": 100 / ((1 + s / 1e6) * (1 + s / 100e6)),
        "zio1": -4 / (1 + s / 400e6),
        "zio2": 2e-3 / (1 + s / 100e6),
        "zz": 1 / (1 / 300e3 + s * 2e-12),
    }
    write_wrdata(tmp_path / "cdu.txt", "frequency", FREQS, columns)
    figures = figures_of(run_post("cdu_post", tmp_path))
    assert abs(figures["rin_p_ohm"] - abs(40 + 30j)) < 0.01
    assert figures["pm_p_deg"] > figures["pm_n_deg"] > 45
    assert abs(figures["lag_io2_deg"] - math.degrees(math.atan(0.2))) < 0.01
    assert abs(figures["lag_io1_deg"] - math.degrees(math.atan(0.05))) < 0.01
    assert abs(figures["rz_kohm"] - 300) < 0.3


# post refusals

@pytest.mark.parametrize("module", ["osc_post", "agc_post", "bias_post", "cdu_post", "reenable_post"])
def test_missing_file(tmp_path, module):
    assert_refused(run_post(module, tmp_path))


def test_unset_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "potq.osc_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert_refused(result)


def test_missing_column(tmp_path):
    t = time_grid()
    signals = osc_signals(t)
    del signals["xp"]
    write_wrdata(tmp_path / "osc.txt", "time", t, signals)
    result = run_post("osc_post", tmp_path)
    assert_refused(result)
    assert "xp" in result.stderr


@pytest.mark.parametrize("bad", ["1.2e-0x5", "nan"])
def test_garbled_or_nan_line(tmp_path, good_osc, bad):
    lines = (good_osc / "osc.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[2] = bad
    lines[5000] = "  ".join(fields)
    (tmp_path / "osc.txt").write_text("\n".join(lines) + "\n")
    result = run_post("osc_post", tmp_path)
    assert_refused(result)
    assert "line 5001" in result.stderr


def test_short_record(tmp_path):
    t = time_grid(2.5e-6)
    write_wrdata(tmp_path / "osc.txt", "time", t, osc_signals(t))
    assert_refused(run_post("osc_post", tmp_path))


def test_nan_in_complex_column(tmp_path):
    columns = {name: np.ones(len(FREQS), dtype=complex) for name in ("zp", "zn", "tp", "tn", "zio1", "zio2", "zz")}
    columns["tn"][100] = complex(float("nan"), 0)
    write_wrdata(tmp_path / "cdu.txt", "frequency", FREQS, columns)
    assert_refused(run_post("cdu_post", tmp_path))


# ngspice output

def run_ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / deck, folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ngspice_complex_columns(tmp_path):
    run_ngspice("complex_columns.sp", tmp_path)
    table = waves.read_table(tmp_path / "complex.txt", ["z", "zmag"], scale="frequency")
    f = table["frequency"]
    expected = 1e3 + 1 / (2j * math.pi * f * 1e-9)
    assert table["z"].dtype.kind == "c"
    assert np.allclose(table["z"], expected, rtol=1e-6)
    assert table["zmag"].dtype.kind == "f"
    assert np.allclose(table["zmag"], np.abs(expected), rtol=1e-6)


def test_ngspice_thd_floor(tmp_path):
    run_ngspice("thd_floor.sp", tmp_path)
    figures = figures_of(run_post("osc_post", tmp_path))
    assert figures["oscillates"] == 1
    assert figures["thd_pct"] < 0.03
    assert abs(figures["freq_mhz"] - 20.0) < 0.002


def analysis_lines(path):
    """The .options lines and the tran line of a deck, in a normal form."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    options, tran = [], []
    for line in joined:
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] in (".options", ".option", ".opt"):
            options.append(" ".join([".options"] + tokens[1:]))
        elif tokens[0] in ("tran", ".tran"):
            tran.append(" ".join(["tran"] + tokens[1:]))
    return options, tran


def test_case_deck_lines():
    options, tran = analysis_lines(CASES / "thd_floor.sp")
    assert options == [".options method=gear reltol=1e-4 interp"]
    assert tran == ["tran 0.2n 4u 0 0.2n"]


@pytest.mark.skipif(not BENCH.exists(), reason="benches/osc.sp does not exist yet")
def test_bench_matches_thd_case():
    assert analysis_lines(BENCH) == analysis_lines(CASES / "thd_floor.sp")
