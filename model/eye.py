"""Peak-distortion eye and pulse-link BER estimate"""

import math

import numpy as np
from scipy.special import erfc, erfcinv

BER_TARGET = 1e-12
MARGIN_SIGMAS = 7.03
THRESHOLD_FLOOR_MV = 20.0
# Noise on the receiving die's supply that the clock path turns into strobe movement, peak to peak. The lane's
# largest droop of vdd_rx at the front end was 1.1 mV, at fast.
SUPPLY_NOISE_MV = 2.0
THRESHOLD_CODES = 32
OFFSET_STEP_PS = 0.5
# Pad the record on each side so that the channel's ringing never wraps around.
PADDING_PS = 10000.0
# Refuse an .ac axis that leaves more than this share of the current's energy above its last point.
SPECTRUM_LEFT_OUT = 1e-3
# Comparators 0 and 2 set the latch on +v, 1 and 3 reset it on -v. 0 and 1 decide the even UIs.
POLARITY = (+1, -1, +1, -1)
HALF = (0, 0, 1, 1)


class ModelError(RuntimeError):
    pass


def received_pulse(t, i, f, z21):
    """v(t) = IFFT(Z21(f) I(f)), in mV on a time axis in ps, for a coil current i in mA.

    Z21 is interpolated on the .ac axis f (Hz), taken as proportional to f below its first point
    (the coils pass no DC) and as zero above its last.
    """
    dt = t[1] - t[0]
    padding = int(math.ceil(PADDING_PS / dt))
    count = 1 << int(math.ceil(math.log2(t.size + 2 * padding)))
    current = np.zeros(count)
    current[padding:padding + t.size] = i - i[0]

    # Let a current that has not quite settled fall to zero slowly, so its end makes no lobe
    fade = np.arange(padding // 2)
    end = padding + t.size
    current[end:end + fade.size] = (i[-1] - i[0]) * 0.5 * (1 + np.cos(np.pi * fade / fade.size))

    # Transform the current
    spectrum = np.fft.rfft(current)
    grid = np.fft.rfftfreq(count, dt * 1e-12)
    above = grid > f[-1]
    if np.sum(np.abs(spectrum[above]) ** 2) > SPECTRUM_LEFT_OUT * np.sum(np.abs(spectrum) ** 2):
        raise ModelError(f"the .ac axis ends at {f[-1] / 1e9:.1f} GHz, below the coil current's bandwidth")

    # Interpolate the transimpedance
    z = np.interp(grid, f, z21.real) + 1j * np.interp(grid, f, z21.imag)
    low = grid < f[0]
    z[low] = z21[0] * grid[low] / f[0]
    z[above] = 0
    v = np.fft.irfft(z * spectrum, n=count)
    return t[0] + (np.arange(count) - padding) * dt, v


def terminal_sum(t, currents, f, transimpedances):
    """v(t) = sum over the coil's terminals T of IFFT(Z_T(f) I_T(f)), in mV on a time axis in ps.

    I_T is the current into the coil at terminal T in mA, and Z_T the transimpedance from T with the
    coil's own bridge removed, so a bridge that drives both terminals is counted at each.
    """
    if set(currents) != set(transimpedances) or not currents:
        raise ModelError(f"coil currents at {sorted(currents)} but transimpedances from {sorted(transimpedances)}")
    total = None
    for terminal in sorted(currents):
        t_v, v = received_pulse(t, currents[terminal], f, transimpedances[terminal])
        total = v if total is None else total + v
    return t_v, total


def aperture_average(t, v, a):
    """v_a(t), the mean of v over the comparator's aperture a centred on t."""
    if a <= 0:
        return v
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    late = np.interp(t + a / 2, t, area)
    early = np.interp(t - a / 2, t, area)
    return (late - early) / a


def cursors(t, v_a, ui, offset):
    """h[m, j] = v_a(m UI + offset[j]) for every cursor m the record reaches, and m itself."""
    m = np.arange(int(math.floor((t[0] - offset.max()) / ui)), int(math.ceil((t[-1] - offset.min()) / ui)) + 1)
    h = np.interp(m[:, None] * ui + offset[None, :], t, v_a, left=0.0, right=0.0)
    return h, m


def worst_pattern(u_rise, u_fall, main, own, pick, inside):
    """Worst sum over the cursors of any bit pattern, by a two-state dynamic program over the bits.

    Rows are consecutive cursors, the earliest transition in the last row. A transition is the change
    from one bit to the next, so rising and falling transitions alternate. At the row main of each
    column the (bit, previous bit) pair must be the comparator's own transition when inside is true,
    and anything else when it is false.
    """
    bad = np.inf if pick is np.minimum else -np.inf
    columns = u_rise.shape[1]
    best = [np.zeros(columns), np.zeros(columns)]
    for row in range(u_rise.shape[0] - 1, -1, -1):
        here = np.arange(columns) < 0 if main is None else main == row
        new = []
        for bit in (0, 1):
            options = []
            for previous in (0, 1):
                gain = u_rise[row] if (bit, previous) == (1, 0) else u_fall[row] if (bit, previous) == (0, 1) else 0.0
                allowed = ~here | (((bit, previous) == own) == inside)
                options.append(np.where(allowed, best[previous] + gain, bad))
            new.append(pick(options[0], options[1]))
        best = new
    return pick(best[0], best[1])


def levels(h_rise, h_fall, polarity):
    """Worst main-lobe level L and worst quiet-UI level Q seen by one comparator.

    The comparator sees polarity times v. Its main cursor is the largest lobe of its own transition.
    L is the lowest level of a UI that holds its own transition, Q the highest of a UI that does not,
    which may still hold the opposite one, each over every bit pattern.
    """
    u_rise, u_fall = polarity * h_rise, polarity * h_fall
    main = np.argmax(u_rise if polarity > 0 else u_fall, axis=0)
    own = (1, 0) if polarity > 0 else (0, 1)
    L = worst_pattern(u_rise, u_fall, main, own, np.minimum, True)
    Q = worst_pattern(u_rise, u_fall, main, own, np.maximum, False)
    return L, Q


def signal(L, Q, threshold):
    """S, the distance from the threshold: the lobe above it in a transition UI, it above the quiet UI."""
    return np.minimum(L - threshold, threshold - Q)


def crosstalk(g_rise, g_fall):
    """C of one aggressor: the largest coupled voltage of any bit pattern at the worst phase."""
    high = worst_pattern(g_rise, g_fall, None, None, np.maximum, False)
    low = worst_pattern(g_rise, g_fall, None, None, np.minimum, False)
    return float(np.max(np.maximum(high, -low)))


def widest_span(offset, margin, period):
    """Widest run of offsets where margin > 0, on a circle of one period, edges interpolated."""
    good = margin > 0
    if good.all():
        return offset[0], offset[0] + period
    if not good.any():
        return None
    step = period / offset.size
    start = int(np.argmin(good))
    rolled = np.roll(good, -start)
    edges = np.diff(np.concatenate(([0], rolled.astype(int), [0])))
    rises, falls = np.nonzero(edges > 0)[0], np.nonzero(edges < 0)[0]
    longest = int(np.argmax(falls - rises))
    first, last = (rises[longest] + start) % offset.size, (falls[longest] - 1 + start) % offset.size

    # Interpolate each edge between its failing and its passing point
    before, after = margin[first - 1], margin[(last + 1) % offset.size]
    early = offset[first] - step * margin[first] / (margin[first] - before)
    late = offset[last] + step * margin[last] / (margin[last] - after)
    if late < early:
        late += period
    return early, late


def noiseless_eye(offset, S, C, period):
    """Span of offsets where S - C > 0, with tau_j and N at zero."""
    return widest_span(offset, S - C, period)


def tau(offset, eye, period):
    """Twice the distance from each offset to the nearer edge of the noiseless eye, 0 outside it."""
    if eye is None:
        return np.zeros_like(offset)
    early, late = eye
    inside = early + np.mod(offset - early, period)
    return 2 * np.maximum(0, np.minimum(inside - early, late - inside))


def erfc_argument(tau, S, C, N, tau_j):
    """tau / (4 sqrt(2) tau_j) sqrt(ln((S - C - N) / N)), zero where (S - C - N) / N <= 1."""
    ratio = (S - C - N) / N
    root = np.sqrt(np.log(np.maximum(ratio, 1.0)))
    return tau / (4 * math.sqrt(2) * tau_j) * root


def ber(tau, S, C, N, tau_j):
    """BER = 1/2 erfc(tau / (4 sqrt(2) tau_j) sqrt(ln((S - C - N) / N)))."""
    return 0.5 * erfc(erfc_argument(tau, S, C, N, tau_j))


def window(offset, S, C, N, tau_j, period):
    """Span of offsets with BER <= 1e-12 and S - C of at least 7.03 N."""
    eye = noiseless_eye(offset, S, C, period)
    x = erfc_argument(tau(offset, eye, period), S, C, N, tau_j)
    target = erfcinv(2 * BER_TARGET)
    margin = np.minimum(x / target - 1, (S - C) / (MARGIN_SIGMAS * N) - 1)
    return widest_span(offset, margin, period)


def supply_shift(ps_per_10mv, noise_mv=SUPPLY_NOISE_MV):
    """t_s = |dt/dV| dV, the span over which the supply noise moves the strobe, in ps."""
    return abs(ps_per_10mv) * noise_mv / 10.0


def supply_window(span, t_s):
    """The window with the strobe's supply movement taken off, t_s / 2 at each edge."""
    if span is None or span[1] - span[0] <= t_s:
        return None
    return span[0] + t_s / 2, span[1] - t_s / 2


def width(span):
    return 0.0 if span is None else span[1] - span[0]


def centre(span, period):
    return None if span is None else (0.5 * (span[0] + span[1])) % period


def threshold(code, step, zero):
    """Comparator threshold at a code, zero + code * step, in mV."""
    return zero + code * step


def floor_code(step, zero):
    """Lowest threshold code whose threshold is at or above the 20 mV floor."""
    return max(0, int(math.ceil((THRESHOLD_FLOOR_MV - zero) / step - 1e-9)))


def trained_threshold(offset, L, Q, C, step, zero, period):
    """Threshold code whose noiseless eye, held over its two neighbouring codes, is widest, as the logic picks it.

    Each code from the floor up is judged by the narrowest of its own eye and its neighbours' (the code below
    the floor is measured, never taken), so the threshold keeps a code of voltage margin each way. Of equal
    eyes the lower code wins; eyes within one offset step count as equal, because the edges are interpolated.
    """
    floor = floor_code(step, zero)
    codes = np.arange(max(floor - 1, 0), THRESHOLD_CODES)
    eyes = [width(noiseless_eye(offset, signal(L, Q, threshold(code, step, zero)), C, period)) for code in codes]
    eyes = np.array(eyes + [0.0])
    held = np.array([min(eyes[index - 1] if index else eyes[index], eyes[index], eyes[index + 1])
                     for index in range(codes.size)])
    held[codes < floor] = -1.0
    return int(codes[np.nonzero(held >= held.max() - OFFSET_STEP_PS)[0][0]])
