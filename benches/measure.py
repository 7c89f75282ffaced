#!/usr/bin/env python3
"""refbuf waveform measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != columns:
            raise MeasureError(f"{path}: expected {columns} columns, header has {len(header)}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def inside_span(times, start, stop):
    """True if [start, stop] lies within the waveform, allowing for rounding of the end points."""
    slack = 1e-9 * (times[-1] - times[0])
    return times[0] - slack <= start <= stop <= times[-1] + slack


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if not inside_span(times, when, when):
        raise MeasureError(f"time {when} outside the waveform")
    when = min(max(when, times[0]), times[-1])
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def last_entry(times, error, band, start, stop):
    """Time at which abs(error) last falls inside band within [start, stop].

    Returns start if the error stays inside the band over the whole window,
    and None if it ends outside the band."""
    inside = [abs(value) <= band for value in error]
    window = [index for index, when in enumerate(times) if start <= when <= stop]
    if not window:
        raise MeasureError("empty window")
    if not inside[window[-1]]:
        return None
    entry = start
    for index in window[1:]:
        if inside[index] and not inside[index - 1]:
            before, after = abs(error[index - 1]), abs(error[index])
            share = (before - band) / (before - after) if before != after else 1.0
            entry = times[index - 1] + share * (times[index] - times[index - 1])
    if not inside[window[0]] and entry == start:
        entry = times[window[0]]
    return entry


def settle_time(times, output, edge, stop, band):
    """Settling time from an input edge until the output last enters band of its final value."""
    final = value_at(times, output, stop)
    error = [value - final for value in output]
    entry = last_entry(times, error, band, edge, stop)
    # The final value is read at stop, so an output still moving there only enters the band at its end
    if entry is None or entry > edge + 0.9 * (stop - edge):
        raise MeasureError("output does not settle within the window")
    return entry - edge


def ready_time(times, output, reference, band, ramp):
    """Last entry of the output into band of the reference, less the ramp, clamped at 0."""
    error = [out - ref for out, ref in zip(output, reference)]
    entry = last_entry(times, error, band, times[0], times[-1])
    if entry is None:
        return None
    return max(0.0, entry - ramp)


def window_mean(times, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop], by the trapezoid rule."""
    if not (start < stop and inside_span(times, start, stop)):
        raise MeasureError(f"window {start} to {stop} outside the waveform")
    start, stop = max(start, times[0]), min(stop, times[-1])
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window_peak(times, values, start, stop):
    """Largest absolute value of a waveform over [start, stop]."""
    inside = [abs(v) for t, v in zip(times, values) if start <= t <= stop]
    if not inside:
        raise MeasureError(f"no point between {start} and {stop}")
    return max(inside)


def step_between(times, values, edge, stop):
    """Final value at stop and the step from the value at edge, which must not be nil."""
    final = value_at(times, values, stop)
    step = final - value_at(times, values, edge)
    if abs(step) < 1e-9 * max(1.0, abs(final)):
        raise MeasureError(f"no step between {edge} and {stop}")
    return final, step


def step_overshoot_pct(times, values, edge, stop):
    """Peak beyond the final value after an edge, in percent of the step, 0 if none."""
    final, step = step_between(times, values, edge, stop)
    beyond = [(value - final) / step for when, value in zip(times, values) if edge <= when <= stop]
    return 100 * max(0.0, max(beyond))


def step_error_pct(times, values, edge, delay, stop):
    """Distance from the final value at delay after an edge, in percent of the step."""
    final, step = step_between(times, values, edge, stop)
    return 100 * abs(value_at(times, values, edge + delay) - final) / abs(step)


def magnitude_db_at(frequency, real, imaginary, target):
    """Magnitude in dB of a complex response at one frequency, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"frequency {target} outside the sweep")
    decibels = [20 * math.log10(math.hypot(re, im)) for re, im in zip(real, imaginary)]
    logs = [math.log10(f) for f in frequency]
    return value_at(logs, decibels, math.log10(target))


def worst_error(times, output, reference, instants):
    """Largest abs(output - reference) at the given instants."""
    return max(abs(value_at(times, output, when) - value_at(times, reference, when)) for when in instants)


def unwrapped_phase(real, imaginary):
    """Phase in degrees, kept continuous from point to point."""
    phase = []
    for re, im in zip(real, imaginary):
        angle = math.degrees(math.atan2(im, re))
        if phase:
            while angle - phase[-1] > 180:
                angle -= 360
            while angle - phase[-1] < -180:
                angle += 360
        phase.append(angle)
    return phase


def loop_figures(frequency, real, imaginary):
    """DC gain, unity-gain frequency and phase margin of a loop gain."""
    magnitude = [math.hypot(re, im) for re, im in zip(real, imaginary)]
    phase = unwrapped_phase(real, imaginary)
    # Refer the unwrapped phase to the DC phase, which must be near 0 for negative feedback
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: feedback is not negative")
    gain_db = 20 * math.log10(magnitude[0])
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            low, high = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
            share = low / (low - high)
            log_f = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            ugf = 10 ** log_f
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return gain_db, ugf, 180 + crossing_phase
    raise MeasureError("loop gain never crosses unity")


def log_log_at(frequency, density, target):
    """Noise density at one frequency, interpolated linearly in log density against log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"frequency {target} outside the sweep")
    logs = [math.log10(f) for f in frequency]
    return 10 ** value_at(logs, [math.log10(d) for d in density], math.log10(target))


def integrated_noise(frequency, density, start, stop):
    """RMS of a noise density (per root hertz) from start to stop.

    Each interval between points is taken as a power law, which is exact for
    white and 1/f noise and needs no fine grid."""
    if not (start < stop and frequency[0] <= start and stop <= frequency[-1]):
        raise MeasureError(f"band {start} to {stop} Hz outside the sweep")
    points = [(start, log_log_at(frequency, density, start))]
    points += [(f, d) for f, d in zip(frequency, density) if start < f < stop]
    points.append((stop, log_log_at(frequency, density, stop)))
    power = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f1 <= f0:
            continue
        ratio = f1 / f0
        slope = 2 * math.log(d1 / d0) / math.log(ratio) + 1
        if abs(slope) < 1e-9:
            power += d0 * d0 * f0 * math.log(ratio)
        else:
            power += d0 * d0 * f0 * (ratio ** slope - 1) / slope
    return math.sqrt(power)


# Benches

def bench_func(folder):
    times, vout, vin = read_table(os.path.join(folder, "func.txt"), 3)
    # 250 ns after each edge of the staircase
    instants = [edge + 250e-9 for edge in (12e-6, 13e-6, 14e-6, 15e-6)]
    return {"err_mv": 1e3 * worst_error(times, vout, vin, instants)}


def tail_after(times, values, edge, delay, stop):
    """Largest distance from the value at stop, from delay after an edge until stop."""
    if not inside_span(times, edge + delay, stop):
        raise MeasureError(f"window {edge + delay} to {stop} outside the waveform")
    final = value_at(times, values, stop)
    start = edge + delay
    inside = [abs(value - final) for when, value in zip(times, values) if start < when <= stop]
    return max([abs(value_at(times, values, start) - final)] + inside)


# VBP's tail is read from this long after the input's mid-edge, inside the 250 ns settling limit
VBP_TAIL_DELAY = 200e-9


def step_settling(times, vout):
    """Settling up and down of the step bench's two edges, from the mid-edge of each 1 ns input edge to
    100 uV of the final value."""
    up = settle_time(times, vout, 8e-6 + 0.5e-9, 10e-6, 100e-6)
    down = settle_time(times, vout, 10e-6 + 0.5e-9, 12e-6, 100e-6)
    return {"settle_up_ns": up * 1e9, "settle_dn_ns": down * 1e9}


def settling_table(folder):
    """Settling of a step table that holds VOUT alone, as the model's benches write it."""
    return step_settling(*read_table(os.path.join(folder, "step.txt"), 2))


def bench_step(folder):
    times, vout, vbp = read_table(os.path.join(folder, "step.txt"), 3)
    figures = step_settling(times, vout)
    # the bias line's recovery from the kick of M9's gate-drain capacitance, the worse of both steps
    tail = max(tail_after(times, vbp, 8e-6 + 0.5e-9, VBP_TAIL_DELAY, 10e-6),
               tail_after(times, vbp, 10e-6 + 0.5e-9, VBP_TAIL_DELAY, 12e-6))
    figures["vbp_tail_uv"] = tail * 1e6
    return figures


def bench_startup(folder):
    times, vout, vin, ramp = read_table(os.path.join(folder, "startup.txt"), 4)
    figures = {}
    ready = ready_time(times, vout, vin, 2e-3, ramp[-1])
    if ready is None:
        print("startup: the output ends outside 2 mV of the input, no t_ready_us", file=sys.stderr)
    else:
        figures["t_ready_us"] = ready * 1e6

    # settling onto the output's own final value, which a trim code moves off the input
    final = vout[-1]
    if abs(final - vin[-1]) > 20e-3:
        print(f"startup: the output ends {1e3 * (final - vin[-1]):.1f} mV from the input, no t_settled_us",
              file=sys.stderr)
    else:
        figures["t_settled_us"] = 1e6 * ready_time(times, vout, [final] * len(vout), 100e-6, ramp[-1])
    return figures


def bench_loop(folder):
    frequency, real, imaginary = read_table(os.path.join(folder, "loop.txt"), 3)
    gain_db, ugf, margin = loop_figures(frequency, real, imaginary)
    return {"gain_db": gain_db, "ugf_mhz": ugf / 1e6, "pm_deg": margin}


def bench_idle(folder):
    times, current = read_table(os.path.join(folder, "idle.txt"), 2)
    # supply current flows out of the source's positive terminal
    return {"idd_ua": -1e6 * window_mean(times, current, 15e-6, 20e-6)}


def bench_bias(folder):
    times, current = read_table(os.path.join(folder, "bias.txt"), 2)
    # the unit sources into the holding source's positive terminal
    unit = window_mean(times, current, 13e-6, 15e-6)
    if unit <= 0:
        raise MeasureError(f"unit current {1e6 * unit:.4g} uA, the bias is not running")
    return {"iu_ua": 1e6 * unit}


def bench_offset(folder):
    times, vout, vin = read_table(os.path.join(folder, "offset.txt"), 3)
    return {"vos_abs_mv": 1e3 * worst_error(times, vout, vin, [times[-1]])}


def bench_psrr(folder):
    frequency, real, imaginary = read_table(os.path.join(folder, "psrr.txt"), 3)
    # unit ripple on the supply, so the output is the supply gain
    return {"psrr_db": -magnitude_db_at(frequency, real, imaginary, 100e3)}


def bench_atb(folder):
    times, bus, vout, tester, driven = read_table(os.path.join(folder, "atb.txt"), 5)
    end = 29.9e-6
    return {
        "vout_err_mv": 1e3 * abs(value_at(times, bus, end) - value_at(times, vout, end)),
        # the tester source's current is positive when the cell sources into the bus
        "ibias_ua": 1e6 * value_at(times, tester, end),
        # the bus is driven low from 10 to 15 us and high from 20 to 30 us
        "leak_na": 1e9 * max(window_peak(times, driven, 10e-6, 15e-6), window_peak(times, driven, 20e-6, 30e-6)),
    }


def bench_noise(folder):
    frequency, density, vout, vin = read_table(os.path.join(folder, "noise.txt"), 4)
    if any(value <= 0 for value in density):
        raise MeasureError("noise density not positive")
    # .noise linearises about the operating point, which must be the buffer's and not a stalled bias
    if abs(vout[0] - vin[0]) > 10e-3:
        raise MeasureError(f"operating point VOUT {vout[0]:.4f} V against VIN {vin[0]:.4f} V")
    return {
        "density_1k_nv": 1e9 * log_log_at(frequency, density, 1e3),
        "density_100k_nv": 1e9 * log_log_at(frequency, density, 100e3),
        "integrated_uv": 1e6 * integrated_noise(frequency, density, 10.0, 1e6),
    }


def bench_glitch(folder):
    times, vout, bus, edge_node = read_table(os.path.join(folder, "glitch.txt"), 4)
    edge = edge_node[0]
    stop = times[-1]
    if not inside_span(times, edge - 1e-6, edge + 1e-6):
        raise MeasureError(f"select edge at {edge} s leaves no microsecond either side")
    before = value_at(times, vout, edge)
    # the buffer must be settled before the select, or the dip is not the bus's
    settled = [value for when, value in zip(times, vout) if edge - 1e-6 <= when <= edge]
    if max(abs(value - before) for value in settled) > 1e-3:
        raise MeasureError("VOUT moves by more than 1 mV in the microsecond before the select")
    if abs(value_at(times, bus, stop) - value_at(times, vout, stop)) > 10e-3:
        raise MeasureError("the bus does not follow VOUT at the end of the run")
    lowest = min(value for when, value in zip(times, vout) if when >= edge)
    return {
        "dip_mv": 1e3 * (before - lowest),
        "recovery_ns": 1e9 * settle_time(times, vout, edge, stop, 1e-3),
    }


# power-down with VOUT selected: the pin's current is read over a window from 3 us after EN falls, while
# the tester holds the bus at 0.5 V, and the bus is compared with VOUT 4 us after EN rises again
PD_BUS_DELAY = 3e-6
PD_BUS_SPAN = 1.5e-6
PD_BUS_FORCE = 0.5
WAKE_READING = 4e-6


def mixed_power_down(times, vout, bus, select, en, pin):
    """Current into the pin of a selected bus held by the tester while EN is low (A, magnitude), and
    |V(bus) - V(VOUT)| after the following wake (V)."""
    level = max(en) / 2
    rising, falling = crossings(times, en, level)
    if len(falling) != 1:
        raise MeasureError(f"EN falls {len(falling)} times, not once")
    fall = falling[0]
    wakes = [when for when in rising if when > fall]
    if not wakes:
        raise MeasureError("EN does not rise again after it falls")
    start, stop = fall + PD_BUS_DELAY, fall + PD_BUS_DELAY + PD_BUS_SPAN
    if stop > wakes[0]:
        raise MeasureError(f"EN is low for {1e6 * (wakes[0] - fall):.2f} us, too short for the window")
    # a bus left unselected or not held would pass without showing anything
    if min(value for when, value in zip(times, select) if start <= when <= stop) < level:
        raise MeasureError("VOUT is not selected onto the bus while EN is low")
    held = window_mean(times, bus, start, stop)
    if abs(held - PD_BUS_FORCE) > 10e-3:
        raise MeasureError(f"the bus sits at {held:.3f} V while EN is low, not held at {PD_BUS_FORCE} V")
    reading = wakes[0] + WAKE_READING
    return abs(window_mean(times, pin, start, stop)), abs(value_at(times, bus, reading) - value_at(times, vout, reading))


def bench_mixed(folder):
    times, vout, bus, tester, select, _, _, en, pin = read_table(os.path.join(folder, "mixed.txt"), 9)
    # VOUT is on the bus from 9.05 us, trim +16 is loaded at 12.05 us and word 10 at 15.05 us,
    # and the tester's relay forces the bus from 15.2 us
    untrimmed = window_mean(times, bus, 10.5e-6, 11.0e-6)
    trimmed = window_mean(times, bus, 13.5e-6, 14.0e-6)
    pd_bus, wake_err = mixed_power_down(times, vout, bus, select, en, pin)
    return {
        "vout_err_mv": 1e3 * abs(value_at(times, bus, 14.9e-6) - value_at(times, vout, 14.9e-6)),
        "ibias_ua": 1e6 * value_at(times, tester, 19.9e-6),
        # signed, so that a trim of the wrong sign fails
        "trim_shift_mv": 1e3 * (trimmed - untrimmed),
        "pd_bus_ua": 1e6 * pd_bus,
        "vout_wake_err_mv": 1e3 * wake_err,
    }


def crossings(times, values, level):
    """Times at which a waveform crosses level, rising and falling, by linear interpolation."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            share = before / (before - after)
            when = times[index - 1] + share * (times[index] - times[index - 1])
            (rising if after >= 0 else falling).append(when)
    return rising, falling


PD_WAKES = ["from a cold power-down", "from a power-down entered while running", "after a 200 ns pulse"]


def pd_figures(times, vdd, en, vout, idd, x1, z, band=1.2e-3):
    """Power-down and wake figures of the three-wake sequence.

    EN's edges are read from its own waveform at half the final supply: three rises (the wakes) and two
    falls (the entries). Each wake runs until EN next falls, or to the end of the run, and is measured
    against VOUT's settled value at the end of the run."""
    rising, falling = crossings(times, en, vdd[-1] / 2)
    if len(rising) != 3 or len(falling) != 2:
        raise MeasureError(f"expected 3 rising and 2 falling edges of EN, found {len(rising)} and {len(falling)}")
    if not (rising[0] < falling[0] < rising[1] < falling[1] < rising[2]):
        raise MeasureError("EN's edges are out of order")
    settled = vout[-1]
    stops = [falling[0], falling[1], times[-1]]
    waits, peaks = [], []
    for number, (edge, stop) in enumerate(zip(rising, stops), start=1):
        error = [value - settled for value in vout]
        entry = last_entry(times, error, band, edge, stop)
        if entry is None:
            raise MeasureError(f"wake {number} ({PD_WAKES[number - 1]}) ends outside {1e3 * band:g} mV of VOUT's settled value")
        waits.append(entry - edge)
        # a wake that never rises above the settled value has no overshoot
        peaks.append(max(0.0, max(v for t, v in zip(times, vout) if edge <= t <= stop) - settled))
    slowest = max(range(3), key=lambda index: waits[index])
    highest = max(range(3), key=lambda index: peaks[index])
    entry_low = min(min(a, b) for t, a, b in zip(times, x1, z)
                    if any(fall <= t <= rise for fall, rise in zip(falling, rising[1:])))
    if not inside_span(times, falling[0] + 1e-6, falling[0] + 1e-6) or rising[1] - falling[0] < 3e-6 + 2e-6:
        raise MeasureError("the power-down entered while running is shorter than 5 us")
    # the window closes 10 ns before EN's mid-edge, so that the wake's own current stays out; supply
    # current flows out of the source's positive terminal, and over the window it can be a few pA
    # either way as floating nodes settle, so its magnitude is what counts
    idd_pd = abs(window_mean(times, idd, rising[1] - 2.01e-6, rising[1] - 10e-9))
    return {
        "idd_pd_ua": 1e6 * idd_pd,
        "vout_pd_mv": 1e3 * abs(value_at(times, vout, falling[0] + 1e-6)),
        "entry_min_mv": 1e3 * entry_low,
        "t_wake_us": 1e6 * waits[slowest],
        "t_wake_which": slowest + 1,
        "overshoot_mv": 1e3 * peaks[highest],
        "overshoot_which": highest + 1,
    }


def bench_pd(folder):
    columns = read_table(os.path.join(folder, "pd.txt"), 7)
    figures = pd_figures(*columns)
    print(f"pd: slowest wake {figures['t_wake_which']} ({PD_WAKES[figures['t_wake_which'] - 1]}), "
          f"highest overshoot in wake {figures['overshoot_which']} ({PD_WAKES[figures['overshoot_which'] - 1]})",
          file=sys.stderr)
    return figures


TRIM_CODES = [0, -1, 1, -2, 2, -4, 4, -8, 8, -16, 16, 15, -31, 31]


def trim_figures(offsets):
    """Span, LSB and worst bit-weight or carry error of the trim from offsets in mV by signed code."""
    missing = [code for code in TRIM_CODES if code not in offsets]
    if missing:
        raise MeasureError(f"no offset for trim codes {missing}")
    # each shift is signed so that a wrong sign reads negative
    up = offsets[31] - offsets[0]
    down = offsets[0] - offsets[-31]
    # reversed full codes give a negative step, and every bit weight then misses by more than its ideal
    lsb = (offsets[31] - offsets[-31]) / 62
    if lsb == 0:
        raise MeasureError("the full codes give the same offset")
    errors = []
    for bit in range(5):
        weight = 1 << bit
        errors.append((offsets[weight] - offsets[0]) / lsb - weight)
        errors.append((offsets[0] - offsets[-weight]) / lsb - weight)
    errors.append((offsets[16] - offsets[15]) / lsb - 1)
    return {"span_mv": min(up, down), "lsb_mv": lsb, "dnl_lsb": max(abs(error) for error in errors)}


# An offset is the mean of VOUT - VIN over a run's last microsecond, and the microsecond before it must agree
# within this, or the buffer has not settled from its start-up and the reading fails.
OFFSET_SPAN = 1e-6
SETTLED_MV = 0.02


def settled_offset_mv(times, error):
    """VOUT - VIN in mV over the last microsecond of a run, which must be settled."""
    stop = times[-1]
    value = 1e3 * window_mean(times, error, stop - OFFSET_SPAN, stop)
    before = 1e3 * window_mean(times, error, stop - 2 * OFFSET_SPAN, stop - OFFSET_SPAN)
    if abs(value - before) > SETTLED_MV:
        raise MeasureError(f"VOUT - VIN moves from {before:+.4f} to {value:+.4f} mV over the run's last two "
                           "microseconds: not settled")
    return value


def bench_trim(folder):
    offsets = {}
    for code in TRIM_CODES:
        times, vout, vin = read_table(os.path.join(folder, f"trim_{code}.txt"), 3)
        offsets[code] = settled_offset_mv(times, [out - ref for out, ref in zip(vout, vin)])
    figures = trim_figures(offsets)
    figures.update(reference_figures(os.path.join(folder, "trim_ref.txt")))
    return figures


# VIN steps of the reference run: 10 mV up and down, then 100 mV down and up
REFERENCE_SMALL_EDGES = [8e-6, 10e-6]
REFERENCE_LARGE_EDGES = [12e-6, 14e-6]


def reference_figures(path):
    """Overshoot of RT on the small steps, and the error of the units' gate line 200 ns after every step.

    Both are in percent of each step. The units' gate NG sets the DAC current, and a few percent of its own
    small step stand for the same share of the current's step."""
    times, vin, rt, gate = read_table(path, 4)
    edges = REFERENCE_SMALL_EDGES + REFERENCE_LARGE_EDGES
    stops = edges[1:] + [times[-1]]
    for edge, stop in zip(edges, stops):
        # the input must really step, or the percentages mean nothing
        if abs(value_at(times, vin, stop - 10e-9) - value_at(times, vin, edge - 10e-9)) < 5e-3:
            raise MeasureError(f"VIN does not step at {edge} s")
    # read each step from its mid-edge to the next edge
    overshoot = max(step_overshoot_pct(times, rt, edge + 0.5e-9, stop)
                    for edge, stop in zip(edges[:2], stops[:2]))
    error = max(step_error_pct(times, gate, edge + 0.5e-9, 200e-9, stop) for edge, stop in zip(edges, stops))
    return {"ref_overshoot_pct": overshoot, "ref_settle_pct": error}


# Every code in one run: a six-bit counter on the trim pins, sign first, one slot a count
TRIMLIN_SLOTS = 64
TRIMLIN_FULL_CODE = 31
TRIMLIN_CARRIES = [(-16, -15), (15, 16)]
TRIMLIN_OFFSETS = "trimlin_offsets.csv"


def slot_code(slot):
    """Signed trim code of a counter slot: bit 5 is the sign, and a set sign raises VOUT."""
    magnitude = slot % 32
    return magnitude if slot >= 32 else -magnitude


def counter_runs(times, pins):
    """Spans of time over which the pins hold one count, TRIM5 first, as (count, first, last) times."""
    top = max(max(pin) for pin in pins)
    if top < 0.5:
        raise MeasureError("the trim pins never rise")
    runs = []
    for index, when in enumerate(times):
        count = 0
        for pin in pins:
            count = 2 * count + (1 if pin[index] > top / 2 else 0)
        if runs and runs[-1][0] == count:
            runs[-1][2] = when
        else:
            runs.append([count, when, when])
    # Drop the counts seen only while several pins cross at once, then join what they split.
    longest = max(last - first for _, first, last in runs)
    steady = []
    for count, first, last in runs:
        if last - first < 1e-3 * longest:
            continue
        if steady and steady[-1][0] == count:
            steady[-1][2] = last
        else:
            steady.append([count, first, last])
    return steady


def trimlin_slots(times, error, pins):
    """Offset in mV of every counter slot, the mean of VOUT - VIN over the last quarter of the slot."""
    runs = counter_runs(times, pins)
    counts = [count for count, _, _ in runs]
    if counts != list(range(TRIMLIN_SLOTS)):
        raise MeasureError(f"the trim pins count {counts[:8]}... rather than 0 to {TRIMLIN_SLOTS - 1}")
    ends = [(run[2] + following[1]) / 2 for run, following in zip(runs, runs[1:])] + [runs[-1][2]]
    slot = sorted(later - earlier for earlier, later in zip(ends, ends[1:]))[(TRIMLIN_SLOTS - 1) // 2]
    # Stay clear of the next edge, which is centred on the boundary.
    guard = 0.02 * slot
    offsets = []
    for index, end in enumerate(ends):
        start = end - guard - slot / 4
        if start < runs[index][1]:
            raise MeasureError(f"slot {index} is shorter than the window")
        offsets.append(1e3 * window_mean(times, error, start, end - guard))
    return offsets


def trimlin_offsets(slots):
    """Offset in mV by signed code; code 0, which two slots share, is their mean."""
    if len(slots) != TRIMLIN_SLOTS:
        raise MeasureError(f"{len(slots)} slots rather than {TRIMLIN_SLOTS}")
    offsets = {}
    for slot, value in enumerate(slots):
        offsets.setdefault(slot_code(slot), []).append(value)
    return {code: sum(values) / len(values) for code, values in offsets.items()}


def trimlin_steps(offsets):
    """LSB in mV and the step from each code to the next, in LSB, keyed by the lower code."""
    codes = list(range(-TRIMLIN_FULL_CODE, TRIMLIN_FULL_CODE + 1))
    missing = [code for code in codes if code not in offsets]
    if missing:
        raise MeasureError(f"no offset for trim codes {missing}")
    lsb = (offsets[TRIMLIN_FULL_CODE] - offsets[-TRIMLIN_FULL_CODE]) / (2 * TRIMLIN_FULL_CODE)
    # a dead or reversed DAC has no LSB to count steps in
    if not lsb > 0:
        raise MeasureError(f"the full codes move VOUT by {2 * TRIMLIN_FULL_CODE * lsb:.4g} mV from -31 to +31")
    return lsb, {code: (offsets[code + 1] - offsets[code]) / lsb for code in codes[:-1]}


def trimlin_figures(offsets):
    """LSB, largest step and its lower code, worst major-carry DNL and the code-0 offset."""
    lsb, steps = trimlin_steps(offsets)
    where = max(steps, key=lambda code: steps[code])
    carries = [steps[low] - 1 for low, _ in TRIMLIN_CARRIES]
    return {
        "lsb_mv": lsb,
        "max_step_lsb": steps[where],
        "max_step_code": where,
        "carry_dnl_lsb": max(carries, key=abs),
        "offset_mv": offsets[0],
    }


def write_trimlin_offsets(path, slots):
    with open(path, "w") as handle:
        handle.write("slot,code,offset_mv\n")
        for slot, value in enumerate(slots):
            handle.write(f"{slot},{slot_code(slot)},{value:.6f}\n")


def read_trimlin_offsets(path):
    """Slot offsets in mV from a run's offsets file, checked against the counter's codes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != "slot,code,offset_mv":
        raise MeasureError(f"{path}: no header")
    slots = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            slot, code, value = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unreadable")
        if len(fields) != 3 or slot != len(slots) or code != slot_code(slot) or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not slot {len(slots)}")
        slots.append(value)
    if len(slots) != TRIMLIN_SLOTS:
        raise MeasureError(f"{path}: {len(slots)} slots rather than {TRIMLIN_SLOTS}")
    return slots


def bench_trimlin(folder):
    times, error, *pins = read_table(os.path.join(folder, "trimlin.txt"), 8)
    slots = trimlin_slots(times, error, pins)
    write_trimlin_offsets(os.path.join(folder, TRIMLIN_OFFSETS), slots)
    figures = trimlin_figures(trimlin_offsets(slots))
    del figures["max_step_code"]
    return figures


BENCHES = {
    "func": bench_func,
    "step": bench_step,
    "startup": bench_startup,
    "loop": bench_loop,
    "idle": bench_idle,
    "bias": bench_bias,
    "offset": bench_offset,
    "psrr": bench_psrr,
    "atb": bench_atb,
    "noise": bench_noise,
    "glitch": bench_glitch,
    "mixed": bench_mixed,
    "pd": bench_pd,
    "trim": bench_trim,
    "trimlin": bench_trimlin,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"measure: {argv[1]} in {folder}", file=sys.stderr)
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
