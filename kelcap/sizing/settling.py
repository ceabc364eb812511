"""Charge transfer from the DAC through Cin into the CCII's X port, and the buffered read of the integrator."""

import math
import numbers


class SettlingError(ValueError):
    pass


# Larger values are refused, because they are nearly always picofarads or
# nanoseconds passed as plain numbers, and would settle to a zero error.
LARGEST_CAPACITANCE = 1e-9
LONGEST_TIME = 1e-3

# below this exponent the buffer term goes through expm1
NEAR = 1e-3


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SettlingError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SettlingError(f"{name} = {value!r} is not finite")
    return value


def _positive(name, value, largest=math.inf, unit=""):
    value = _number(name, value)
    if value <= 0:
        raise SettlingError(f"{name} = {value:g} must be above zero")
    if value > largest:
        raise SettlingError(f"{name} = {value:g} is above {largest:g}: give it in {unit}")
    return value


def _not_negative(name, value, largest, unit):
    value = _number(name, value)
    if value < 0:
        raise SettlingError(f"{name} = {value:g} must not be negative")
    if value > largest:
        raise SettlingError(f"{name} = {value:g} is above {largest:g}: give it in {unit}")
    return value


def _time(name, value):
    return _not_negative(name, value, LONGEST_TIME, "seconds")


def _network(r_series, cin, rx, cx):
    return (
        _positive("r_series", r_series),
        _positive("cin", cin, LARGEST_CAPACITANCE, "farads"),
        _positive("rx", rx),
        _not_negative("cx", cx, LARGEST_CAPACITANCE, "farads"),
    )


# network

def time_constants(r_series, cin, rx, cx):
    """The two time constants of the source, R_s, Cin, C_X and RX network, largest first.

    The second one is zero when cx is zero.
    """
    r_series, cin, rx, cx = _network(r_series, cin, rx, cx)

    # The time constants are the eigenvalues of G^-1 C on the nodes at the
    # two plates of Cin:
    #   | Rs*Cin    -Rs*Cin       |
    #   | -RX*Cin   RX*(Cin + CX) |
    # Its trace is a + b + c and its determinant a*b, with a = Rs*Cin,
    # b = RX*CX and c = RX*Cin. The discriminant is written as a sum of
    # terms that are never negative, so the poles stay real and apart.
    a, b, c = r_series * cin, rx * cx, rx * cin
    spread = math.sqrt((a - b) ** 2 + c * (c + 2 * (a + b)))
    slow = (a + b + c + spread) / 2
    return slow, a * b / slow


def _terms(r_series, cin, rx, cx):
    """Time constant and weight of each exponential of the charge error."""
    slow, fast = time_constants(r_series, cin, rx, cx)
    if fast == 0:
        return ((slow, 1.0),)
    # weights that sum to one with no slope at t = 0, since C_X starts empty
    return ((slow, slow / (slow - fast)), (fast, -fast / (slow - fast)))


def charge_error(t, r_series, cin, rx, cx):
    """Fraction of the final charge not yet through RX at t after an ideal step of the source."""
    t = _time("t", t)
    return sum(weight * math.exp(-t / tau) for tau, weight in _terms(r_series, cin, rx, cx))


# buffered read

def _through_buffer(tau, tau_buffer, t):
    """Buffer output at t for an input exp(-t/tau), starting from zero."""
    if tau_buffer == 0:
        return math.exp(-t / tau)
    exponent = t * (1 / tau_buffer - 1 / tau)
    if abs(exponent) > NEAR:
        return tau * (math.exp(-t / tau) - math.exp(-t / tau_buffer)) / (tau - tau_buffer)
    # The poles nearly coincide, so the difference above would cancel. The
    # same term is written with expm1, which cannot overflow for a small exponent.
    ratio = 1.0 if exponent == 0 else math.expm1(exponent) / exponent
    return t / tau_buffer * math.exp(-t / tau_buffer) * ratio


def read_error(t_read, t_window, r_series, cin, rx, cx, tau_buffer=0.0, t_slew=0.0):
    """Fraction of the final charge missing from the buffered integrator output at t_read.

    The charge starts to move at t_slew, follows charge_error from there and
    stops when the Z window closes at t_window. The buffer is one pole of
    tau_buffer, with no buffer for zero, and rests at the starting level
    before the transfer. Computed exactly, in closed form.
    """
    t_read = _time("t_read", t_read)
    t_window = _time("t_window", t_window)
    tau_buffer = _time("tau_buffer", tau_buffer)
    t_slew = _time("t_slew", t_slew)
    terms = _terms(r_series, cin, rx, cx)

    # transfer while the window is open
    moving = min(t_read, t_window) - t_slew
    if moving <= 0:
        return 1.0
    frozen = sum(weight * math.exp(-moving / tau) for tau, weight in terms)
    if tau_buffer == 0:
        return frozen
    output = math.exp(-moving / tau_buffer)
    output += sum(weight * _through_buffer(tau, tau_buffer, moving) for tau, weight in terms)

    # buffer alone after the window closes
    if t_read > t_window:
        output = frozen + (output - frozen) * math.exp(-(t_read - t_window) / tau_buffer)
    return output
