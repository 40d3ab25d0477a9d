# ==============================================================================
# test_measure.py             Known answers for husmo.measure
# ==============================================================================
import math

import numpy as np
import pytest

from husmo import measure

LSB = 20e-6 / 256


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def transfer(inl, lsb=0.99 * LSB, offset=30e-12):
    return offset + lsb * (np.arange(inl.size) + inl)


def bow(peak):
    codes = np.arange(256)
    return 4 * peak * codes * (255 - codes) / 255**2


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    """Crossover and phase margin of a two-pole loop, solved in closed form."""
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return margin, crossover


FREQUENCY = np.logspace(0, 10, 1001)


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
def test_planted_step_and_bow():
    codes = np.arange(256)
    inl = bow(0.3)
    inl += np.where((codes >= 60) & (codes < 128), -0.2, 0.0)
    inl += np.where((codes >= 128) & (codes < 220), 0.2, 0.0)
    result = measure.endpoint_linearity(transfer(inl))

    assert result.lsb == pytest.approx(0.99 * LSB, rel=1e-12)
    assert result.dnl.size == 255
    assert result.dnl_worst() == pytest.approx((0.4, 128), abs=1e-9)
    assert result.dnl[127] == pytest.approx(0.4, abs=1e-9)
    assert result.inl_worst() == pytest.approx((0.2 + 4 * 0.3 * 128 * 127 / 255**2, 128), abs=1e-9)
    assert result.inl[0] == 0 and result.inl[-1] == pytest.approx(0, abs=1e-9)


def test_gain_and_offset_do_not_count():
    inl = bow(0.25)
    plain = measure.endpoint_linearity(transfer(inl))
    scaled = measure.endpoint_linearity(transfer(inl, lsb=1.07 * LSB, offset=-2e-9))
    assert np.allclose(plain.inl, scaled.inl, atol=1e-9)
    assert np.allclose(plain.dnl, scaled.dnl, atol=1e-9)
    assert plain.inl_worst()[0] == pytest.approx(0.25 * 4 * 127 * 128 / 255**2, abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.6, -0.45), (-0.45, 0.6)])
def test_worst_code_early_and_late(early, late):
    inl = np.zeros(256)
    inl[30] = early / 2
    inl[31] = early
    inl[199] = late / 2
    inl[200] = late
    result = measure.endpoint_linearity(transfer(inl))
    code = 31 if abs(early) > abs(late) else 200
    assert result.inl_worst() == pytest.approx((0.6, code), abs=1e-9)
    assert result.dnl_worst() == pytest.approx((0.6, code + 1), abs=1e-9)


def test_falling_transfer_has_no_lsb():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_linearity(-transfer(np.zeros(256)))
    with pytest.raises(measure.MeasureError):
        measure.endpoint_linearity(np.full(256, 1e-6))
    assert measure.endpoint_lsb(-transfer(np.zeros(256))) < 0


def test_fullscale_error_sign_and_scale():
    reference = 19.6e-6
    assert measure.fullscale_error_pct(255 / 256 * reference * 1.013, reference) == pytest.approx(1.3)
    assert measure.fullscale_error_pct(255 / 256 * reference * 0.982, reference) == pytest.approx(-1.8)
    assert measure.fullscale_error_pct(reference * 1023 / 1024, reference, bits=10) == pytest.approx(0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.fullscale_error_pct(1e-6, 0.0)


def test_worst_picks_first_of_a_tie():
    assert measure.worst([0.1, -0.5, 0.5, 0.2]) == (1, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kick", [+8 * LSB, -8 * LSB])
def test_first_order_settling(kick):
    tau, edge, final, band = 80e-9, 1e-6, 10e-6, LSB / 2
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time > edge, final + kick * np.exp(-(time - edge) / tau), final + 3 * kick)
    seconds = measure.settling_time(time, values, edge, time[-1], final, band)
    assert seconds == pytest.approx(tau * math.log(abs(kick) / band), rel=1e-4)


def test_settling_waits_for_the_last_exit():
    time = np.linspace(0, 2e-6, 2001)
    values = np.full(time.size, 1.0)
    values[time < 0.2e-6] = 2.0
    values[(time > 0.9e-6) & (time < 1.1005e-6)] = 0.0
    seconds = measure.settling_time(time, values, 0.1e-6, 2e-6, 1.0, 0.1)
    assert seconds == pytest.approx(1.1009e-6 - 0.1e-6, abs=1e-12)


def test_settling_window_ends_at_stop():
    time = np.linspace(0, 2e-6, 2001)
    values = np.where(time < 0.3005e-6, 2.0, 1.0)
    values[time > 1.5e-6] = 5.0
    assert measure.settling_time(time, values, 0.0, 1.4e-6, 1.0, 0.1) == pytest.approx(0.3009e-6, abs=1e-12)
    assert measure.settling_time(time, values, 0.0, 2e-6, 1.0, 0.1) is None
    assert measure.settling_time(time, np.ones(time.size), 0.5e-6, 2e-6, 1.0, 0.1) == 0.0


def test_settling_rejects_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.ones(11), 0.5e-6, 2e-6, 1.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[::-1], np.ones(11), 0.1e-6, 0.5e-6, 1.0, 0.1)


def test_window_mean_of_a_ramp():
    time = np.concatenate((np.linspace(0, 1, 7), np.linspace(1.5, 10, 3)))
    values = 3 * time + 1
    assert measure.window_mean(time, values, 0.25, 9.0) == pytest.approx(3 * (0.25 + 9.0) / 2 + 1)
    assert measure.window_mean(time, values, 2.0, 2.5) == pytest.approx(3 * 2.25 + 1)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, values, 5.0, 11.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, values, 5.0, 5.0)


def test_largest_drop():
    time = np.linspace(0, 1e-6, 1001)
    values = 0.6 - 0.015 * np.exp(-(((time - 0.3e-6) / 20e-9) ** 2)) - 0.025 * np.exp(-(((time - 0.8e-6) / 20e-9) ** 2))
    assert measure.largest_drop(time, values, 0.0, 0.5e-6, 0.6) == pytest.approx(0.015, rel=1e-6)
    assert measure.largest_drop(time, values, 0.5e-6, 1e-6, 0.6) == pytest.approx(0.025, rel=1e-6)
    assert measure.largest_drop(time, values + 0.1, 0.0, 1e-6, 0.6) == 0.0


# ------------------------------------------------------------------------------
# Excursions and edges
# ------------------------------------------------------------------------------
def falling_step(wrong):
    """20 uA to 0 at 1 us with a 100 ns tail; wrong A above the start, decaying in 20 ns."""
    time = np.linspace(0, 3e-6, 30001)
    local = np.clip(time - 1e-6, 0, None)
    current = np.where(time > 1e-6, 20e-6 * np.exp(-local / 100e-9) + wrong * np.exp(-local / 20e-9), 20e-6)
    return time, current


def one_sided_overshoot(time, current, start, final):
    """The former reading of a falling step: undershoot below the final value alone."""
    after = current[time >= start]
    return max(0.0, float(np.max(-(after - final))))


def test_wrong_way_glitch_on_a_falling_step():
    time, current = falling_step(8e-6)
    peak, _ = measure.excursion(time, current, 1e-6, 3e-6, 20e-6, 0.0)

    # largest at t = 1 us + dt, where both terms are still whole
    dt = time[1] - time[0]
    expected = 20e-6 * math.exp(-dt / 100e-9) + 8e-6 * math.exp(-dt / 20e-9) - 20e-6
    assert peak == pytest.approx(expected, rel=1e-9)
    assert peak > 0.25 * 20e-6
    assert one_sided_overshoot(time, current, 1e-6, 0.0) == 0.0


@pytest.mark.parametrize("initial, final, expected", [(0.0, 10e-6, 3e-6), (10e-6, 0.0, -1e-6)])
def test_excursion_on_either_side_and_in_either_direction(initial, final, expected):
    # a bump 3 uA above the final value at 1.5 us and a dip to -1 uA at 2.5 us;
    # on the falling step the bump stays inside the band, below the start
    time = np.linspace(0, 3e-6, 3001)
    bump = np.exp(-((time - 1.5e-6) / 50e-9) ** 2)
    dip = np.exp(-((time - 2.5e-6) / 50e-9) ** 2)
    current = final + 3e-6 * bump - (final + 1e-6) * dip
    peak, area = measure.excursion(time, current, 1e-6, 3e-6, initial, final)
    assert peak == pytest.approx(expected, rel=1e-6)
    assert area > 0


def test_excursion_inside_the_band_is_zero():
    time = np.linspace(0, 1e-6, 101)
    current = 5e-6 * (1 - np.exp(-time / 100e-9))
    assert measure.excursion(time, current, 0.0, 1e-6, 0.0, 5e-6) == (0.0, 0.0)


def test_excursion_area_of_a_square_pulse():
    # 2 uA above the band for 100 ns (10 samples of 10 ns, edges one sample wide)
    time = np.arange(0, 1e-6 + 1e-15, 10e-9)
    current = np.where((time > 395e-9) & (time < 505e-9), 7e-6, 5e-6)
    peak, area = measure.excursion(time, current, 0.0, 1e-6, 0.0, 5e-6)
    assert peak == pytest.approx(2e-6)
    assert area == pytest.approx(2e-6 * 110e-9, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.5e-6), (-1e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_excursion_rejects_a_bad_window(start, stop):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, np.zeros(11), start, stop, 0.0, 1.0)


def gate(time, at, duration, before, after):
    return np.interp(time, [at, at + duration], [before, after])


@pytest.mark.parametrize("before, after", [(0.0, 0.5), (0.5, 0.0)])
def test_edge_time_of_a_ramp_either_way(before, after):
    time = np.linspace(0, 1e-6, 1001)
    values = gate(time, 0.2e-6, 50e-9, before, after)
    assert measure.edge_time(time, values, 0.1e-6, 0.9e-6) == pytest.approx(40e-9, rel=1e-6)


def test_edge_time_against_the_settled_value():
    # the rail sags during the edge, so the gate settles at 0.45 V, not 0.5 V
    time = np.linspace(0, 1e-6, 10001)
    values = gate(time, 0.2e-6, 50e-9, 0.0, 0.45)
    assert measure.edge_time(time, values, 0.1e-6, 0.9e-6) == pytest.approx(40e-9, rel=1e-6)


def test_edge_time_first_transition_only():
    # rises in 10 ns, then a slow second step later that the window still holds
    time = np.linspace(0, 1e-6, 10001)
    values = gate(time, 0.1e-6, 10e-9, 0.0, 0.5)
    assert measure.edge_time(time, values, 0.05e-6, 0.9e-6) == pytest.approx(8e-9, rel=1e-6)


def test_edge_time_of_a_stuck_gate():
    time = np.linspace(0, 1e-6, 101)
    assert measure.edge_time(time, np.full(101, 0.5), 0.1e-6, 0.9e-6) is None


def test_edge_time_rejects_bad_fractions():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.edge_time(time, time, 0.1e-6, 0.9e-6, low=0.9, high=0.1)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("angle, wrapped", [(180, 180), (-180, 180), (540, 180), (190, -170), (-190, 170), (0, 0)])
def test_wrap(angle, wrapped):
    assert measure.wrap_degrees(angle) == pytest.approx(wrapped)


@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 0.5e6), (3000, 10.0, 20e6), (200, 1e4, 1e9)])
def test_two_pole_margin(gain, first, second):
    margin, crossover = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
    expected_margin, expected_crossover = two_pole_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.02)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


def test_three_poles_give_a_negative_margin():
    # |T| = 1 where (1 + x^2)^(3/2) = 1000, so x = sqrt(99) and the margin is 180 - 3 atan(x)
    pole = 1e4
    gain = 1000 / (1 + 1j * FREQUENCY / pole) ** 3
    margin, crossover = measure.phase_margin(FREQUENCY, gain)
    assert crossover == pytest.approx(pole * math.sqrt(99), rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    assert margin < 0


def test_inverted_loop_loses_180_degrees():
    gain = two_pole(FREQUENCY, 1000, 1e3, 1e9)
    expected, _ = two_pole_margin(1000, 1e3, 1e9)
    assert measure.phase_margin(FREQUENCY, gain)[0] == pytest.approx(expected, abs=0.02)
    assert measure.phase_margin(FREQUENCY, -gain)[0] == pytest.approx(expected - 180, abs=0.02)


def test_delay_past_minus_180_is_unwrapped():
    delay = 4e-6
    gain = two_pole(FREQUENCY, 100, 1e3, 1e9) * np.exp(-2j * math.pi * FREQUENCY * delay)
    expected, crossover = two_pole_margin(100, 1e3, 1e9)
    expected -= 360 * crossover * delay
    assert -180 < expected < 0
    assert measure.phase_margin(FREQUENCY, gain)[0] == pytest.approx(expected, abs=0.2)


def test_phase_through_minus_180_between_samples():
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([2.0, 0.5, 0.1]) * np.exp(1j * np.radians([-170.0, -190.0, -200.0]))
    (crossover, margin), = measure.unity_crossings(frequency, gain)
    assert crossover == pytest.approx(math.sqrt(10))
    assert margin == pytest.approx(0.0, abs=1e-9)


def test_no_crossing_and_gain_left_at_the_top():
    assert measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.8, 1e3, 1e6)) is None
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 1e3, 1e12))


@pytest.mark.parametrize("first, second", [(-120.0, -140.0), (-140.0, -120.0)])
def test_worst_of_several_crossings(first, second):
    frequency = np.logspace(0, 8, 801)
    position = np.log10(frequency)
    # |T| falls through 1 near 100 Hz, rises to 2, and falls again near 100 kHz
    level = np.interp(position, [0, 2, 3, 4, 5, 8], [1, 0, -0.3, 0.3, 0, -3])
    phase = np.where(position < 3.5, first, second)
    gain = 10**level * np.exp(1j * np.radians(phase))
    crossings = measure.unity_crossings(frequency, gain)
    assert [round(math.log10(f), 3) for f, _ in crossings] == [2.0, 5.0]
    assert [margin for _, margin in crossings] == pytest.approx([180 + first, 180 + second])
    margin, crossover = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(40)
    assert crossover == pytest.approx(1e2 if first < second else 1e5, rel=1e-6)


def test_bad_frequency_axis():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(np.array([0.0, 1.0, 2.0]), np.array([2.0, 1.0, 0.5]))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(np.array([3.0, 2.0, 1.0]), np.array([2.0, 1.0, 0.5]))


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------
def loaded_break(frequency, gain, ratio):
    """Tv and Ti of a break whose return side has za = ratio * zb."""
    return gain + ratio, (1 + gain) / ratio


@pytest.mark.parametrize("ratio", [0.3, 1.0, 2.5])
def test_double_injection_is_exact_for_a_loaded_break(ratio):
    open_loop = two_pole(FREQUENCY, 1e4, 1e3, 3e6)
    tv, ti = loaded_break(FREQUENCY, open_loop, ratio)
    loop = measure.double_injection(tv, ti)
    np.testing.assert_allclose(loop, open_loop / (1 + ratio), rtol=1e-9)


def test_unloaded_formula_misreads_a_loaded_break():
    # a resistive return side into a capacitive driven side: za/zb = s R C,
    # 1 at the 1 MHz crossover, so the break adds a pole that the ratio
    # (Tv Ti - 1)/(Ti + 1) cannot see, since it gives the amplifier's own gain
    open_loop = 1e4 / (1 + 1j * FREQUENCY / 1e2)
    ratio = 1j * FREQUENCY / 1e6
    tv, ti = loaded_break(FREQUENCY, open_loop, ratio)
    true_margin, _ = measure.phase_margin(FREQUENCY, measure.double_injection(tv, ti))
    naive_margin, _ = measure.phase_margin(FREQUENCY, (tv * ti - 1) / (ti + 1))
    expected, _ = measure.phase_margin(FREQUENCY, open_loop / (1 + ratio))
    assert true_margin == pytest.approx(expected, abs=0.05)
    assert naive_margin == pytest.approx(90, abs=0.5)
    assert naive_margin > true_margin + 20


def test_double_injection_sign():
    tv, ti = loaded_break(FREQUENCY, two_pole(FREQUENCY, 1e4, 1e3, 3e6), 1.0)
    assert measure.phase_margin(FREQUENCY, measure.double_injection(tv, ti))[0] > 0
    assert measure.phase_margin(FREQUENCY, measure.double_injection(-tv, -ti)) is None or \
        measure.phase_margin(FREQUENCY, measure.double_injection(-tv, -ti))[0] < 0


def test_double_injection_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.ones(3), np.ones(4))
    with pytest.raises(measure.MeasureError):
        measure.double_injection(np.array([1.0, np.nan]), np.ones(2))
