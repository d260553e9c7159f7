import cmath
import math
import os


# Raised wherever an input cannot give its figure, so that the bench prints no number it did not measure
class MeasureError(Exception):
    pass


# ---- DATA FILES

def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file (one header line, wr_singlescale)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: not {columns} finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows")
    return rows


def complex_columns(rows, first, count):
    """count complex vectors from real and imaginary column pairs starting at column first."""
    return [[complex(row[first + 2 * k], row[first + 2 * k + 1]) for row in rows] for k in range(count)]


# ---- LOOP

def loop_figures(freq, loop, vin, fb, vout):
    """A0, ugf, phase margin, GBW and p2 of the op-amp from Tian's T and the nodes of the same run.

    The divider is taken out first, A = T / beta with beta = v(fb)/v(vout), then the two-pole
    A0 / ((1 + s/p1)(1 + s/p2)) is matched to A in magnitude and phase at the loop's crossover:
    GBW = A0 p1, and p2 carries whatever phase the op-amp loses beyond its dominant pole (none if
    it loses none: see NO_SECOND_POLE).
    """
    del vin
    gain = [t * v / f for t, f, v in zip(loop, fb, vout)]
    a0 = abs(gain[0])
    if abs(cmath.phase(loop[0])) > math.pi / 4:
        raise MeasureError("the loop gain's phase at the first point is not near 0: positive feedback")
    for k in range(1, len(freq)):
        if abs(loop[k - 1]) >= 1.0 > abs(loop[k]):
            break
    else:
        raise MeasureError("the loop gain never falls through 0 dB")
    share = math.log(abs(loop[k - 1])) / (math.log(abs(loop[k - 1])) - math.log(abs(loop[k])))
    ugf = math.exp(math.log(freq[k - 1]) + share * math.log(freq[k] / freq[k - 1]))
    phase_loop = _between(cmath.phase(loop[k - 1]), cmath.phase(loop[k]), share)
    magnitude = math.exp(_between(math.log(abs(gain[k - 1])), math.log(abs(gain[k])), share))
    phase = _between(cmath.phase(gain[k - 1]), cmath.phase(gain[k]), share)

    p1 = ugf * magnitude / a0
    for _ in range(100):
        excess = -phase - math.atan(ugf / p1)
        if excess >= math.pi / 2:
            raise MeasureError(f"the op-amp's phase at {ugf:.4g} Hz is beyond two poles")
        p2 = ugf / math.tan(excess) if excess > math.atan(1 / NO_SECOND_POLE) else NO_SECOND_POLE * ugf
        square = (a0 / magnitude) ** 2 / (1.0 + (ugf / p2) ** 2) - 1.0
        if square <= 0.0:
            raise MeasureError("the op-amp's gain at the crossover is above its DC gain")
        p1 = ugf / math.sqrt(square)
    return {"a0": a0, "ugf": ugf, "pm": 180.0 + math.degrees(phase_loop), "gbw": a0 * p1, "p2": p2}


# An op-amp that leads its dominant pole at the crossover (a nulling zero below it) has no second
# pole to fit: p2 is put this many times above the crossover, out of the loop's way.
NO_SECOND_POLE = 1000.0


def _between(low, high, share):
    if high - low > math.pi:
        high -= 2 * math.pi
    elif low - high > math.pi:
        high += 2 * math.pi
    return low + share * (high - low)


# ---- DIVIDER

def divider_fit(runs, r_total, beta_dc, band, cf=None):
    """R1, R2, Cf, C_fb and Cx of the feedback node from AC runs of v(vin), v(fb), v(vout).

    fb holds R1 and Cf to vout, R2 to ground and C_fb, of which Cx returns to vin (the pair's gate
    through its tail node) and the rest to ground. Its current balance,
        (fb G - vout/R1) / s = Cf vout + Cx vin - (Cf + C_fb) fb,   G = 1/R1 + 1/R2,
    is linear in Cf, Cf + C_fb and Cx, which least squares finds over the band (Hz) from every run,
    each equation scaled by 1/|vout|. R1 + R2 is the DC resistance and R2/(R1 + R2) the DC ratio.
    Given cf (F), Cf is held there and only C_fb and Cx are fitted: a flat beta (R1 Cf = R2 C_fb)
    fixes C_fb/Cf alone, and leaves both free.
    """
    if not (r_total > 0 and 0 < beta_dc < 1):
        raise MeasureError(f"no divider in R = {r_total:g} ohm, beta = {beta_dc:g}")
    r2 = beta_dc * r_total
    r1 = r_total - r2
    conductance = 1.0 / r1 + 1.0 / r2
    unknowns = 3 if cf is None else 2
    normal = [[0.0] * unknowns for _ in range(unknowns)]
    right = [0.0] * unknowns
    points = 0
    for freq, vin, fb, vout in runs:
        for f, x, y, z in zip(freq, vin, fb, vout):
            if not band[0] <= f <= band[1]:
                continue
            scale = 1.0 / abs(z)
            s = 2j * math.pi * f
            target = (y * conductance - z / r1) / s * scale
            columns = [z * scale, -y * scale, x * scale]
            if cf is not None:
                target -= cf * columns.pop(0)
            for i in range(unknowns):
                for j in range(unknowns):
                    normal[i][j] += (columns[i].conjugate() * columns[j]).real
                right[i] += (columns[i].conjugate() * target).real
            points += 1
    if points < 10:
        raise MeasureError(f"only {points} points in the band {band[0]:g}..{band[1]:g} Hz")
    solution = _solve(normal, right)
    if cf is None:
        cf, ctotal, cx = solution
    else:
        ctotal, cx = solution
    cfb = ctotal - cf
    if not (cf > 0 and cfb > 0 and 0 <= cx < cfb):
        raise MeasureError(f"the fit is not a divider: Cf {cf:.4g}, C_fb {cfb:.4g}, Cx {cx:.4g} F")
    return {"r1": r1, "r2": r2, "cf": cf, "cfb": cfb, "cx": cx}


def _solve(matrix, right):
    size = len(right)
    rows = [matrix[i][:] + [right[i]] for i in range(size)]
    for i in range(size):
        pivot = max(range(i, size), key=lambda k: abs(rows[k][i]))
        rows[i], rows[pivot] = rows[pivot], rows[i]
        if rows[i][i] == 0:
            raise MeasureError("singular fit")
        for k in range(i + 1, size):
            factor = rows[k][i] / rows[i][i]
            for j in range(i, size + 1):
                rows[k][j] -= factor * rows[i][j]
    solution = [0.0] * size
    for i in reversed(range(size)):
        solution[i] = (rows[i][size] - sum(rows[i][j] * solution[j] for j in range(i + 1, size))) / rows[i][i]
    return solution


# ---- TRANSIENTS

def slew_rates(time, signal, window):
    """Steepest rise and steepest fall (both V/s, positive) over any span of the window (s)."""
    rise = fall = 0.0
    end = 0
    for start in range(len(time)):
        while end < len(time) and time[end] < time[start] + window:
            end += 1
        if end == len(time):
            break
        slope = (signal[end] - signal[start]) / (time[end] - time[start])
        rise = max(rise, slope)
        fall = max(fall, -slope)
    if rise <= 0 and fall <= 0:
        raise MeasureError("the signal neither rose nor fell")
    return rise, fall


def settle_time(time, source, signal, step, band, final_window):
    """Time from the source's 50% point until the signal stays within band of its final value.

    The final value is the mean over the last final_window seconds. The signal must have stepped
    by step (V) +- 1% and been outside the band after the 50% point.
    """
    middle = (source[0] + source[-1]) / 2
    if abs(source[-1] - source[0]) < 1e-6:
        raise MeasureError("the source did not step")
    rising = source[-1] > source[0]
    start = next((t for t, v in zip(time, source) if (v >= middle if rising else v <= middle)), None)
    tail = [v for t, v in zip(time, signal) if t >= time[-1] - final_window]
    final = sum(tail) / len(tail)
    before = [v for t, v in zip(time, signal) if t < start]
    if not before:
        raise MeasureError("no samples before the step")
    moved = final - before[0]
    if abs(moved - step) > 0.01 * abs(step):
        raise MeasureError(f"the signal stepped {moved:.4g} V, not {step:g} V +- 1%")
    for k in range(len(time) - 1, -1, -1):
        if time[k] < start:
            break
        if abs(signal[k] - final) > band:
            return time[k] - start
    raise MeasureError("the signal was never outside the band after the step")


# ---- THE MODEL'S OWN LOOP

def model_loop(figures, mode):
    """Crossover (Hz) and phase margin (deg) of the model's loop A(s) beta(s) in one mode."""
    def figure(name):
        return figures[f"{name}_{mode}"]

    p1 = figure("GBW") / figure("A0")
    conductance = 1 / figure("R1") + 1 / figure("R2")

    def loop(f):
        s = 2j * math.pi * f
        gain = figure("A0") / ((1 + 1j * f / p1) * (1 + 1j * f / figure("P2")))
        return gain * (1 / figure("R1") + s * figure("CF")) / (conductance + s * (figure("CF") + figure("CFB")))

    low, high = p1, 1e10
    if abs(loop(low)) <= 1 or abs(loop(high)) >= 1:
        raise MeasureError(f"the model's loop in {mode} mode does not cross 0 dB")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return middle, 180.0 + math.degrees(cmath.phase(loop(middle)))
