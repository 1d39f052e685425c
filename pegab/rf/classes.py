"""Conduction-angle relations."""

import math

# Equation numbers are those of "RF Power Amplifier and Linearization Techniques", section 5.3.1.
TWO_PI = 2.0 * math.pi

# Switch to series below this angle in radians, where the closed forms cancel in floating point.
SMALL_ANGLE = 0.02


class ClassError(ValueError):
    pass


def positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise ClassError(f"{what} must be positive and finite, not {value!r}")
    return float(value)


def half_angle_checked(theta0):
    if not math.isfinite(theta0) or not 0 < theta0 <= math.pi:
        raise ClassError(f"half conduction angle {theta0!r} rad is outside (0, pi]")
    return float(theta0)


def knee_checked(v_dd, v_knee):
    positive(v_dd, "VDD")
    if not math.isfinite(v_knee) or v_knee < 0:
        raise ClassError(f"knee voltage {v_knee!r} V must be zero or more")
    if v_knee >= v_dd:
        raise ClassError(f"knee voltage {v_knee!r} V is at or above VDD {v_dd!r} V")
    return float(v_dd), float(v_knee)


def arccos_checked(argument, what):
    if not math.isfinite(argument) or not -1.0 <= argument <= 1.0:
        raise ClassError(f"{what}: arccos argument {argument!r} is outside [-1, 1]")
    return math.acos(argument)


def dc_shape(theta0):
    """sin(theta0) - theta0 cos(theta0)."""
    if theta0 < SMALL_ANGLE:
        return theta0 ** 3 / 3 - theta0 ** 5 / 30 + theta0 ** 7 / 840
    return math.sin(theta0) - theta0 * math.cos(theta0)


def fundamental_shape(theta0):
    """theta0 - sin(theta0) cos(theta0)."""
    if theta0 < SMALL_ANGLE:
        return 2 * theta0 ** 3 / 3 - 2 * theta0 ** 5 / 15 + 4 * theta0 ** 7 / 315
    return theta0 - math.sin(theta0) * math.cos(theta0)


def versine(theta0):
    """1 - cos(theta0), without cancellation."""
    return 2.0 * math.sin(theta0 / 2) ** 2


def conduction_angle(v_pinch, v_gs):
    """Conduction angle alpha of (5.18), in radians.

    Read v_pinch as the gate drive from pinch-off up to the crest (Vf - Vp in the
    notation of 5.43) and v_gs as the RF gate amplitude; (5.18) is then (5.48)
    written for alpha = 2 theta0.
    """
    positive(v_gs, "RF gate amplitude")
    if not math.isfinite(v_pinch) or v_pinch < 0:
        raise ClassError(f"drive above pinch-off {v_pinch!r} V must be zero or more")
    return 2.0 * arccos_checked(1.0 - v_pinch / v_gs, "conduction angle (5.18)")


def max_efficiency(alpha):
    """Maximum drain efficiency against the conduction angle, (5.19)."""
    if not math.isfinite(alpha) or not 0 < alpha <= TWO_PI:
        raise ClassError(f"conduction angle {alpha!r} rad is outside (0, 2 pi]")

    # Use the series near zero, where numerator and denominator of (5.19) cancel to 0/0 in floating point.
    if alpha < SMALL_ANGLE:
        return 1.0 - alpha ** 2 / 40 + 23 * alpha ** 4 / 67200
    numerator = alpha - math.sin(alpha)
    denominator = 4.0 * math.sin(alpha / 2) - 2.0 * alpha * math.cos(alpha / 2)
    return numerator / denominator


def half_angle(v_pinch, v_bias, v_amplitude):
    """Half conduction angle theta0 of (5.42) from the gate bias and RF amplitude."""
    positive(v_amplitude, "RF gate amplitude")
    return arccos_checked((v_pinch - v_bias) / v_amplitude, "half conduction angle (5.42)")


def gate_amplitude(v_pinch, v_forward, theta0):
    """RF gate amplitude vg that reaches the peak current at Vf, (5.48)."""
    half_angle_checked(theta0)
    return positive(v_forward - v_pinch, "Vf - Vp") / versine(theta0)


def peak_overdrive(v_amplitude, theta0):
    """Gate drive Vf - Vp at the crest, (5.48) solved for Vf - Vp."""
    half_angle_checked(theta0)
    return positive(v_amplitude, "RF gate amplitude") * versine(theta0)


def gate_bias(v_pinch, v_forward, theta0):
    """Gate bias Vgg = Vf - vg, (5.47) with (5.48); (5.20) at theta0 = pi, (5.30) at pi/2."""
    return v_forward - gate_amplitude(v_pinch, v_forward, theta0)


def drain_bias(v_max, v_knee):
    """Drain bias Vdd halfway between the knee and the maximum drain voltage, (5.21)."""
    knee_checked(v_max, v_knee)
    return (v_max + v_knee) / 2


def drain_current(theta, i_max, v_pinch, v_forward, v_bias, v_amplitude):
    """Drain current at phase theta, (5.44), zero outside the conduction window of (5.42)."""
    positive(i_max, "peak drain current")
    span = positive(v_forward - v_pinch, "Vf - Vp")
    theta0 = half_angle(v_pinch, v_bias, v_amplitude)
    offset = math.remainder(theta - math.pi / 2, TWO_PI)
    if abs(offset) > theta0:
        return 0.0
    return i_max * (v_amplitude * math.sin(theta) + v_bias - v_pinch) / span


def quiescent_current(i_max, theta0):
    """Drain current without drive, (5.44) at theta = 0; zero from class B down."""
    positive(i_max, "peak drain current")
    half_angle_checked(theta0)
    return max(0.0, -i_max * math.cos(theta0) / versine(theta0))


def half_angle_for_quiescent(i_quiescent, i_max):
    """theta0 at which (5.44) carries i_quiescent at theta = 0, classes AB and A."""
    positive(i_max, "peak drain current")
    positive(i_quiescent, "quiescent current")
    if i_quiescent > i_max / 2:
        raise ClassError(f"quiescent current {i_quiescent!r} A is above half the peak "
                         f"{i_max!r} A, past class A")
    return arccos_checked(-i_quiescent / (i_max - i_quiescent), "quiescent current")


def dc_current(i_max, theta0):
    """Mean drain current Idd, (5.49)."""
    positive(i_max, "peak drain current")
    half_angle_checked(theta0)
    return i_max / math.pi * dc_shape(theta0) / versine(theta0)


def fundamental_current(i_max, theta0):
    """Fundamental drain current amplitude i_d,1, (5.50)."""
    positive(i_max, "peak drain current")
    half_angle_checked(theta0)
    return i_max / math.pi * fundamental_shape(theta0) / versine(theta0)


def drive_scale(i_max, v_pinch, v_forward, v_amplitude):
    positive(i_max, "peak drain current")
    span = positive(v_forward - v_pinch, "Vf - Vp")
    return i_max * positive(v_amplitude, "RF gate amplitude") / (math.pi * span)


def driven_dc_current(i_max, v_pinch, v_forward, v_bias, v_amplitude):
    """Mean drain current Idd at any bias and amplitude, (5.45) with theta0 of (5.42)."""
    theta0 = half_angle(v_pinch, v_bias, v_amplitude)
    return drive_scale(i_max, v_pinch, v_forward, v_amplitude) * dc_shape(theta0)


def driven_fundamental_current(i_max, v_pinch, v_forward, v_bias, v_amplitude):
    """Fundamental drain current amplitude at any bias and amplitude, (5.46)."""
    theta0 = half_angle(v_pinch, v_bias, v_amplitude)

    # (5.46) prints 1/(2 pi) before the integral; the integral of (5.44) gives its closed form with 1/pi.
    return drive_scale(i_max, v_pinch, v_forward, v_amplitude) * fundamental_shape(theta0)


def optimum_load(v_dd, v_knee, i_max, theta0):
    """Optimum load resistance, (5.51); (5.25) at theta0 = pi and pi/2."""
    v_dd, v_knee = knee_checked(v_dd, v_knee)
    return (v_dd - v_knee) / fundamental_current(i_max, theta0)


def dc_power(v_dd, i_max, theta0):
    """Supply power Vdd Idd, (5.52)."""
    return positive(v_dd, "VDD") * dc_current(i_max, theta0)


def rf_power(v_dd, v_knee, i_max, theta0):
    """Fundamental output power, (5.53)."""
    v_dd, v_knee = knee_checked(v_dd, v_knee)
    return (v_dd - v_knee) * fundamental_current(i_max, theta0) / 2


def drain_efficiency(v_dd, v_knee, theta0):
    """Maximum drain efficiency, (5.54)."""
    v_dd, v_knee = knee_checked(v_dd, v_knee)
    half_angle_checked(theta0)
    return (v_dd - v_knee) / (2 * v_dd) * fundamental_shape(theta0) / dc_shape(theta0)


def dissipation(v_dd, v_knee, i_max, theta0):
    """Power dissipated in the device, Pdc - Prf.

    (5.55) prints this with Vmax = 2 Vdd, that is for a zero knee voltage; this form
    keeps the knee and equals (5.55) when it is zero.
    """
    return dc_power(v_dd, i_max, theta0) - rf_power(v_dd, v_knee, i_max, theta0)
