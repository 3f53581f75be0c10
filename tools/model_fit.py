# fits of the model's parameters

import math

import numpy as np

from waveforms import ToolError, crossings, read_table, resample, tone_step

ITERATIONS = 200
LOW_SHARE = 0.1
HIGH_SHARE = 0.9


def read_response(path, real, imaginary, band):
    table = read_table(path, ["frequency", real, imaginary])
    frequency = table["frequency"]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise ToolError(f"{path} has fewer than 5 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return frequency[inside], table[real][inside] + 1j * table[imaginary][inside]


def section(frequency, gain, pole, zero, delay):
    response = gain / (1 + 1j * frequency / pole) * np.exp(-2j * math.pi * frequency * delay)
    if zero is not None:
        response = response * (1 + 1j * frequency / zero)
    return response


def fit_section(frequency, response, with_zero, what):
    # Levenberg-Marquardt on log-magnitude and phase; poles and zero as logarithms so they stay positive
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 5 or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ToolError(f"{what}: no usable response")
    sign = 1.0 if abs(np.angle(response[0])) < math.pi / 2 else -1.0
    top = frequency[-1]
    start = [math.log(abs(response[0])), math.log(3 * top), 0.0]
    if with_zero:
        start.append(math.log(top))
    values = np.array(start)

    def model(values):
        zero = math.exp(values[3]) if with_zero else None
        return section(frequency, sign * math.exp(values[0]), math.exp(values[1]), zero, values[2] * 1e-12)

    def residual(values):
        ratio = np.log(model(values) / response)
        return np.concatenate([ratio.real, ratio.imag])

    damping = 1e-3
    error = residual(values)
    for _ in range(ITERATIONS):
        jacobian = np.empty((len(error), len(values)))
        for index in range(len(values)):
            nudged = values.copy()
            nudged[index] += 1e-6
            jacobian[:, index] = (residual(nudged) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = values + step
        trial_error = residual(trial)
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            values, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break

    rms_db = 20 / math.log(10) * math.sqrt(np.mean(error[:len(frequency)] ** 2))
    rms_degrees = math.degrees(math.sqrt(np.mean(error[len(frequency):] ** 2)))
    if rms_db > 0.5 or rms_degrees > 10:
        raise ToolError(f"{what}: the fit misses by {rms_db:.2f} dB and {rms_degrees:.1f} deg rms")
    fitted = {"gain": sign * math.exp(values[0]), "pole": math.exp(values[1]), "delay": values[2] * 1e-12,
              "rms_db": rms_db, "rms_degrees": rms_degrees}
    if with_zero:
        fitted["zero"] = math.exp(values[3])
    return fitted


def tone_envelope(time, values, source, frequency):
    # phasor of values over source in a sliding window of two periods, at the window centres
    step, per_period = tone_step(frequency)
    length = 2 * per_period
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    if len(grid) <= length:
        raise ToolError("the record is shorter than one demodulation window")
    carrier = np.exp(-2j * math.pi * frequency * grid)
    phasors = []
    for name, samples in (("output", values), ("source", source)):
        sums = np.concatenate([[0], np.cumsum(resample(time, samples, grid, name) * carrier)])
        phasors.append(sums[length:] - sums[:-length])
    centres = grid[:len(phasors[0])] + (length - 1) * step / 2

    # keep the windows from the first one that holds the whole source tone
    strength = np.abs(phasors[1])
    full = np.nonzero(strength > 0.99 * np.max(strength))[0]
    if len(full) == 0:
        raise ToolError("no source tone")
    first = full[0]
    if np.min(strength[first:]) < 0.9 * np.max(strength):
        raise ToolError("the source tone drops out after it starts")
    return centres[first:], phasors[0][first:] / phasors[1][first:]


def edge(time, values, threshold, rising, what):
    up, down = crossings(time, values, threshold)
    found = up if rising else down
    if len(found) != 1:
        raise ToolError(f"{what} crosses {threshold} V {'up' if rising else 'down'} {len(found)} times, once expected")
    return found[0]


def fit_exponential(centres, envelope, start, rising, what):
    # straight line through log(1 - e) or log(e) between 10% and 90%, after start
    after = centres > start
    share = envelope[after]
    times = centres[after]
    inside = (share > LOW_SHARE) & (share < HIGH_SHARE)
    if inside.sum() < 3:
        raise ToolError(f"{what}: fewer than 3 points between {LOW_SHARE:.0%} and {HIGH_SHARE:.0%} of the final gain")
    level = np.log(1 - share[inside]) if rising else np.log(share[inside])
    slope, intercept = np.polyfit(times[inside] - start, level, 1)
    if slope >= 0:
        raise ToolError(f"{what}: the envelope does not move toward its end")
    time_constant = -1 / slope
    delay = max(intercept * time_constant, 0.0)
    return delay, time_constant


def wake_and_powerdown(path, frequency, threshold, settle):
    # EN falls from the active state, then rises again once the output has gone
    table = read_table(path, ["time", "vs", "outd", "en"])
    time = table["time"]
    fall = edge(time, table["en"], threshold, False, "en")
    rise = edge(time, table["en"], threshold, True, "en")
    if not fall < rise:
        raise ToolError(f"en rises at {rise * 1e9:.3f} ns, before it falls at {fall * 1e9:.3f} ns")
    if time[-1] < rise + settle + 1e-9:
        raise ToolError(f"the record ends {(time[-1] - rise) * 1e9:.3f} ns after en rises, before the gain settles")
    centres, gain = tone_envelope(time, table["outd"], table["vs"], frequency)
    magnitude = np.abs(gain)

    # active gain before the fall, final gain after the rise
    before = (centres > fall - 1e-9) & (centres < fall - 0.2e-9)
    if before.sum() < 10:
        raise ToolError("the tone does not cover the last nanosecond before en falls")
    active = np.mean(magnitude[before])
    final = np.mean(magnitude[centres > rise + settle])
    if min(active, final) < 1e-3:
        raise ToolError(f"no output (gain {active:.3g} before en falls, {final:.3g} after it rises)")
    gone = (centres > rise - 1e-9) & (centres < rise)
    if np.max(magnitude[gone]) > 0.01 * active:
        raise ToolError("the output has not gone when en rises again")

    down = centres < rise
    powerdown_delay, powerdown_time_constant = fit_exponential(centres[down], magnitude[down] / active, fall, False,
                                                               "power-down")
    wake_delay, wake_time_constant = fit_exponential(centres, magnitude / final, rise, True, "wake-up")
    return {"wake_delay": wake_delay, "wake_time_constant": wake_time_constant,
            "powerdown_delay": powerdown_delay, "powerdown_time_constant": powerdown_time_constant,
            "final_gain": final}


def switching_step(path, threshold, window):
    # signed peak and area time constant of the output after each POL edge, with no input
    table = read_table(path, ["time", "outd", "drive", "pol"])
    time, output, drive, pol = table["time"], table["outd"], table["drive"], table["pol"]
    rising, falling = crossings(time, pol, threshold)
    if len(rising) != 1 or len(falling) != 1:
        raise ToolError(f"pol must cross {threshold} V once each way, found {len(rising)} up and {len(falling)} down")
    steps = {}
    for name, pin in (("rise", rising[0]), ("fall", falling[0])):
        before = (time > pin - 1e-9) & (time < pin)
        after = (time >= pin) & (time <= pin + window)
        if before.sum() < 10 or after.sum() < 10:
            raise ToolError(f"the record does not hold 1 ns before and {window * 1e9:.3g} ns after the pol {name}")
        step = output[after] - np.mean(output[before])
        peak = np.argmax(np.abs(step))
        if abs(step[peak]) == 0:
            raise ToolError(f"no output step after the pol {name}")
        area = np.trapezoid(np.abs(step), time[after])
        quad_up, quad_down = crossings(time[after], drive[after], 0.0)
        quad = quad_up if name == "rise" else quad_down
        if len(quad) == 0:
            raise ToolError(f"the quad drive does not change sign after the pol {name}")
        steps[name] = {"height": step[peak], "time_constant": area / abs(step[peak]), "delay": quad[0] - pin}

    # the larger step, signed for a change of q from -1 to +1
    rise, fall = steps["rise"], steps["fall"]
    larger = rise if abs(rise["height"]) >= abs(fall["height"]) else fall
    height = abs(larger["height"]) * (1 if (larger is rise) == (larger["height"] > 0) else -1)
    return {"switch_height": height, "switch_time_constant": larger["time_constant"],
            "switch_delay": (rise["delay"] + fall["delay"]) / 2}
