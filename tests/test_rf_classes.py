"""Conduction-angle relations against a numerical period."""

import math

import numpy as np
import pytest

from pegab.rf import classes

PINCH = 0.7
AMPLITUDE = 0.5
I_MAX = 6.3e-3
VDD = 3.3
KNEE = 0.25
POINTS = 400_001
ALPHAS_DEG = [20, 90, 150, 180, 190, 270, 330, 360]


def period(theta0, headroom=0.0):
    """One period of the clipped linear device of (5.43), with Vgg set by theta0.

    headroom puts Vf above the crest of the gate voltage, so that the peak stays under I_MAX.
    """
    bias = PINCH - AMPLITUDE * math.cos(theta0)
    forward = bias + AMPLITUDE + headroom
    theta = np.linspace(0.0, 2 * math.pi, POINTS)
    gate = bias + AMPLITUDE * np.sin(theta)
    current = I_MAX * np.clip(gate - PINCH, 0.0, None) / (forward - PINCH)
    drain = VDD - (VDD - KNEE) * np.sin(theta)
    return bias, forward, theta, gate, current, drain


def mean(theta, values):
    return np.trapezoid(values, theta) / (2 * math.pi)


@pytest.fixture(params=ALPHAS_DEG, ids=[f"alpha{alpha}" for alpha in ALPHAS_DEG])
def theta0(request):
    return math.radians(request.param) / 2


def test_half_angle_matches_the_conducting_share(theta0):
    bias, _, theta, gate, _, _ = period(theta0)
    share = np.count_nonzero(gate[:-1] > PINCH) / (POINTS - 1)
    computed = classes.half_angle(PINCH, bias, AMPLITUDE)
    print(f"theta0 {math.degrees(theta0):.2f} deg: (5.42) {math.degrees(computed):.4f}, "
          f"grid {math.degrees(share * math.pi):.4f}")
    assert computed == pytest.approx(theta0, abs=1e-9)
    assert share * math.pi == pytest.approx(theta0, abs=2 * math.pi / POINTS * 2)


def test_conduction_angle_agrees_with_the_half_angle(theta0):
    bias, forward, *_ = period(theta0)
    alpha = classes.conduction_angle(forward - PINCH, AMPLITUDE)
    assert alpha == pytest.approx(2 * classes.half_angle(PINCH, bias, AMPLITUDE), abs=1e-7)


def test_drain_current_follows_the_clipped_device(theta0):
    bias, forward, theta, _, current, _ = period(theta0)
    picks = range(0, POINTS, POINTS // 37)
    for index in picks:
        value = classes.drain_current(theta[index], I_MAX, PINCH, forward, bias, AMPLITUDE)
        assert value == pytest.approx(current[index], abs=1e-12)


def test_gate_bias_and_amplitude_match_the_period(theta0):
    bias, forward, *_ = period(theta0)
    assert classes.gate_amplitude(PINCH, forward, theta0) == pytest.approx(AMPLITUDE, rel=1e-12)
    assert classes.gate_bias(PINCH, forward, theta0) == pytest.approx(bias, rel=1e-12)
    assert classes.peak_overdrive(AMPLITUDE, theta0) == pytest.approx(forward - PINCH, rel=1e-12)


def test_currents_match_the_integrated_period(theta0):
    _, _, theta, _, current, _ = period(theta0)
    dc = mean(theta, current)
    fundamental = np.trapezoid(current * np.sin(theta), theta) / math.pi
    print(f"theta0 {math.degrees(theta0):.2f} deg: Idd {dc * 1e3:.6f} mA, "
          f"(5.49) {classes.dc_current(I_MAX, theta0) * 1e3:.6f} mA; id1 {fundamental * 1e3:.6f} mA, "
          f"(5.50) {classes.fundamental_current(I_MAX, theta0) * 1e3:.6f} mA")
    assert classes.dc_current(I_MAX, theta0) == pytest.approx(dc, rel=1e-6)
    assert classes.fundamental_current(I_MAX, theta0) == pytest.approx(fundamental, rel=1e-6)
    assert classes.quiescent_current(I_MAX, theta0) == pytest.approx(current[0], abs=1e-12)


def test_driven_forms_match_the_integrated_period(theta0):
    bias, forward, theta, _, current, _ = period(theta0, headroom=0.3)
    dc = mean(theta, current)
    fundamental = np.trapezoid(current * np.sin(theta), theta) / math.pi
    print(f"theta0 {math.degrees(theta0):.2f} deg, peak {current.max() * 1e3:.4f} mA: Idd {dc * 1e3:.6f} mA, "
          f"id1 {fundamental * 1e3:.6f} mA")
    assert current.max() < I_MAX
    assert classes.driven_dc_current(I_MAX, PINCH, forward, bias, AMPLITUDE) == pytest.approx(dc, rel=1e-6)
    assert classes.driven_fundamental_current(I_MAX, PINCH, forward, bias, AMPLITUDE) == pytest.approx(
        fundamental, rel=1e-6)


def test_driven_forms_equal_the_substituted_ones_at_full_drive(theta0):
    bias, forward, *_ = period(theta0)
    assert classes.driven_dc_current(I_MAX, PINCH, forward, bias, AMPLITUDE) == pytest.approx(
        classes.dc_current(I_MAX, theta0), rel=1e-12)
    assert classes.driven_fundamental_current(I_MAX, PINCH, forward, bias, AMPLITUDE) == pytest.approx(
        classes.fundamental_current(I_MAX, theta0), rel=1e-12)


def test_powers_match_the_integrated_period(theta0):
    _, _, theta, _, current, drain = period(theta0)
    supply = VDD * mean(theta, current)
    dissipated = mean(theta, drain * current)
    delivered = supply - dissipated
    swing = VDD - KNEE
    fundamental = np.trapezoid(current * np.sin(theta), theta) / math.pi
    assert classes.dc_power(VDD, I_MAX, theta0) == pytest.approx(supply, rel=1e-6)
    assert classes.dissipation(VDD, KNEE, I_MAX, theta0) == pytest.approx(dissipated, rel=1e-6)
    assert classes.rf_power(VDD, KNEE, I_MAX, theta0) == pytest.approx(delivered, rel=1e-6)
    assert classes.drain_efficiency(VDD, KNEE, theta0) == pytest.approx(delivered / supply, rel=1e-6)
    assert classes.optimum_load(VDD, KNEE, I_MAX, theta0) == pytest.approx(swing / fundamental, rel=1e-6)


def test_efficiency_of_5_19_equals_5_54_without_knee(theta0):
    assert classes.max_efficiency(2 * theta0) == pytest.approx(
        classes.drain_efficiency(VDD, 0.0, theta0), rel=1e-9)


def test_general_form_reduces_to_class_a():
    theta0 = math.pi
    v_max = 2 * VDD - KNEE
    assert classes.drain_bias(v_max, KNEE) == pytest.approx(VDD)
    assert classes.gate_bias(PINCH, 1.5, theta0) == pytest.approx((PINCH + 1.5) / 2)
    assert classes.dc_current(I_MAX, theta0) == pytest.approx(I_MAX / 2)
    assert classes.quiescent_current(I_MAX, theta0) == pytest.approx(I_MAX / 2)
    assert classes.fundamental_current(I_MAX, theta0) == pytest.approx(I_MAX / 2)
    assert classes.optimum_load(VDD, KNEE, I_MAX, theta0) == pytest.approx(2 * (VDD - KNEE) / I_MAX)
    assert classes.dc_power(VDD, I_MAX, theta0) == pytest.approx(VDD * I_MAX / 2)
    assert classes.rf_power(VDD, KNEE, I_MAX, theta0) == pytest.approx((VDD - KNEE) * I_MAX / 4)
    assert classes.drain_efficiency(VDD, KNEE, theta0) == pytest.approx((VDD - KNEE) / (2 * VDD))
    assert classes.dissipation(VDD, 0.0, I_MAX, theta0) == pytest.approx(2 * VDD * I_MAX / 8)


def test_general_form_reduces_to_class_b():
    theta0 = math.pi / 2
    assert classes.gate_bias(PINCH, 1.5, theta0) == pytest.approx(PINCH)
    assert classes.quiescent_current(I_MAX, theta0) == 0.0
    assert classes.dc_current(I_MAX, theta0) == pytest.approx(I_MAX / math.pi)
    assert classes.fundamental_current(I_MAX, theta0) == pytest.approx(I_MAX / 2)
    assert classes.optimum_load(VDD, KNEE, I_MAX, theta0) == pytest.approx(2 * (VDD - KNEE) / I_MAX)
    assert classes.dc_power(VDD, I_MAX, theta0) == pytest.approx(VDD * I_MAX / math.pi)
    assert classes.rf_power(VDD, KNEE, I_MAX, theta0) == pytest.approx((VDD - KNEE) * I_MAX / 4)
    assert classes.drain_efficiency(VDD, KNEE, theta0) == pytest.approx(math.pi * (VDD - KNEE) / (4 * VDD))
    assert classes.dissipation(VDD, 0.0, I_MAX, theta0) == pytest.approx(
        (4 - math.pi) / (8 * math.pi) * 2 * VDD * I_MAX)


def test_efficiency_at_the_class_limits():
    print("eta(2 pi)", classes.max_efficiency(2 * math.pi), "eta(pi)", classes.max_efficiency(math.pi))
    assert classes.max_efficiency(2 * math.pi) == pytest.approx(0.5, abs=1e-12)
    assert classes.max_efficiency(math.pi) == pytest.approx(math.pi / 4, abs=1e-12)
    assert round(classes.max_efficiency(math.pi) * 100, 1) == 78.5


def test_efficiency_tends_to_one_as_the_angle_closes():
    alphas = [1.0, 0.1, 0.03, 0.01, 2e-3, 1e-4, 1e-6, 1e-9]
    values = [classes.max_efficiency(alpha) for alpha in alphas]
    for alpha, value in zip(alphas, values):
        print(f"alpha {alpha:g} rad: eta {value:.15f}")
    assert all(later > earlier for earlier, later in zip(values[:-1], values[1:-1]))
    assert all(value < 1.0 for value in values[:-1])
    for alpha, value in zip(alphas[2:-1], values[2:-1]):
        assert 1.0 - value == pytest.approx(alpha ** 2 / 40, rel=1e-3)
    assert values[-1] == pytest.approx(1.0, abs=1e-15)


def test_series_and_closed_form_meet_at_the_switch():
    below, above = classes.SMALL_ANGLE - 1e-12, classes.SMALL_ANGLE + 1e-12
    assert classes.max_efficiency(below) == pytest.approx(classes.max_efficiency(above), abs=1e-11)
    for theta0 in (below, above):
        assert classes.drain_efficiency(VDD, 0.0, theta0) == pytest.approx(
            classes.max_efficiency(2 * theta0), abs=1e-11)
    for shape in (classes.dc_shape, classes.fundamental_shape):
        assert shape(below) / below ** 3 == pytest.approx(shape(above) / above ** 3, rel=1e-6)


@pytest.mark.parametrize("alpha", [2 * math.pi + 1e-9, 7.0, 0.0, -1e-9, math.nan, math.inf])
def test_angle_outside_its_range_is_refused(alpha):
    with pytest.raises(classes.ClassError, match="outside"):
        classes.max_efficiency(alpha)


@pytest.mark.parametrize("alpha", [2 * math.pi, 1e-12])
def test_angle_at_the_edge_of_its_range_is_taken(alpha):
    assert 0.5 <= classes.max_efficiency(alpha) <= 1.0


@pytest.mark.parametrize("theta0", [math.pi + 1e-9, 0.0, -1e-9])
def test_half_angle_outside_its_range_is_refused(theta0):
    for call in (lambda: classes.dc_current(I_MAX, theta0),
                 lambda: classes.fundamental_current(I_MAX, theta0),
                 lambda: classes.drain_efficiency(VDD, KNEE, theta0),
                 lambda: classes.gate_amplitude(PINCH, 1.5, theta0),
                 lambda: classes.quiescent_current(I_MAX, theta0)):
        with pytest.raises(classes.ClassError, match="outside"):
            call()


@pytest.mark.parametrize("knee", [VDD, VDD + 1e-9])
def test_knee_at_or_above_vdd_is_refused(knee):
    for call in (lambda: classes.drain_efficiency(VDD, knee, 1.0),
                 lambda: classes.rf_power(VDD, knee, I_MAX, 1.0),
                 lambda: classes.optimum_load(VDD, knee, I_MAX, 1.0),
                 lambda: classes.dissipation(VDD, knee, I_MAX, 1.0),
                 lambda: classes.drain_bias(VDD, knee)):
        with pytest.raises(classes.ClassError, match="at or above VDD"):
            call()


def test_knee_just_under_vdd_is_taken():
    knee = VDD * (1 - 1e-9)
    efficiency = classes.drain_efficiency(VDD, knee, math.pi / 2)
    assert 0.0 < efficiency < 1e-8
    assert classes.rf_power(VDD, knee, I_MAX, math.pi / 2) > 0.0


def test_negative_knee_is_refused():
    with pytest.raises(classes.ClassError, match="zero or more"):
        classes.drain_efficiency(VDD, -1e-9, 1.0)


@pytest.mark.parametrize("current", [-1e-9, 0.0, math.nan])
def test_non_physical_current_is_refused(current):
    with pytest.raises(classes.ClassError, match="must be positive"):
        classes.dc_current(current, 1.0)
    with pytest.raises(classes.ClassError, match="must be positive"):
        classes.drain_current(1.0, current, PINCH, 1.5, PINCH, AMPLITUDE)


def test_arccos_argument_past_either_end_is_refused():
    with pytest.raises(classes.ClassError, match=r"outside \[-1, 1\]"):
        classes.half_angle(PINCH, PINCH - AMPLITUDE * (1 + 1e-9), AMPLITUDE)
    with pytest.raises(classes.ClassError, match=r"outside \[-1, 1\]"):
        classes.half_angle(PINCH, PINCH + AMPLITUDE * (1 + 1e-9), AMPLITUDE)
    with pytest.raises(classes.ClassError, match=r"outside \[-1, 1\]"):
        classes.conduction_angle(2 * AMPLITUDE * (1 + 1e-9), AMPLITUDE)
    assert classes.half_angle(PINCH, PINCH - AMPLITUDE, AMPLITUDE) == pytest.approx(0.0)
    assert classes.driven_dc_current(I_MAX, PINCH, 1.5, PINCH - AMPLITUDE, AMPLITUDE) == 0.0
    assert classes.half_angle(PINCH, PINCH + AMPLITUDE, AMPLITUDE) == pytest.approx(math.pi)
    assert classes.conduction_angle(2 * AMPLITUDE, AMPLITUDE) == pytest.approx(2 * math.pi)


@pytest.mark.parametrize("amplitude", [0.0, -0.1])
def test_non_positive_gate_amplitude_is_refused(amplitude):
    with pytest.raises(classes.ClassError, match="RF gate amplitude"):
        classes.half_angle(PINCH, PINCH, amplitude)
    with pytest.raises(classes.ClassError, match="RF gate amplitude"):
        classes.conduction_angle(0.1, amplitude)


def test_forward_voltage_at_or_below_pinch_off_is_refused():
    with pytest.raises(classes.ClassError, match="Vf - Vp"):
        classes.gate_amplitude(PINCH, PINCH, 1.0)
    with pytest.raises(classes.ClassError, match="Vf - Vp"):
        classes.gate_bias(PINCH, PINCH - 0.1, 1.0)


def test_quiescent_current_sets_the_half_angle_both_ways():
    theta0 = math.radians(95)
    quiescent = classes.quiescent_current(I_MAX, theta0)
    assert classes.half_angle_for_quiescent(quiescent, I_MAX) == pytest.approx(theta0)
    assert classes.half_angle_for_quiescent(I_MAX / 2, I_MAX) == pytest.approx(math.pi)
    with pytest.raises(classes.ClassError, match="past class A"):
        classes.half_angle_for_quiescent(I_MAX / 2 * (1 + 1e-9), I_MAX)
    with pytest.raises(classes.ClassError, match="must be positive"):
        classes.half_angle_for_quiescent(0.0, I_MAX)
