#!/usr/bin/env python3
"""refbuf real-number model against the transistors"""

import cmath
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import command  # noqa: E402
import measure  # noqa: E402
from command import BenchError  # noqa: E402
from netlist import device_nodes, flatten, subcircuits  # noqa: E402
import optable  # noqa: E402

MODEL = os.path.join(ROOT, "model", "refbuf_model.sv")
MODEL_STEP = os.path.join(ROOT, "model", "refbuf_model_step.sv")
MODEL_TRIM = os.path.join(ROOT, "model", "refbuf_model_trim.sv")
MODEL_WAKE = os.path.join(ROOT, "model", "refbuf_model_wake.sv")
DECKS = os.path.join(ROOT, "benches")

RTESTER = 100e3
# excursion of X1 while the tail steers in a 100 mV step, for the curvature of MZ
SWING = 0.04
# the code whose shift gives the LSB, and the code at which the model is compared
LSB_CODE = 16
TRIM_CODE = -31
# the two 5 us windows that end a settled reading may differ by this much (V)
SETTLED = 10e-6
# inner nets of the core that the probe subcircuit brings out, as the flat netlist names them
PROBED = ("x1", "z", "xnuller_vz", "xnuller_va")
# the wake: its load, VOUT's band (0.1% of 1.2 V), the share of M4's final current that ends the
# bias's wake, and how long before EN falls VOUT's settled value is read
WAKE_LOAD = 20e-12
WAKE_BAND = 1.2e-3
BIAS_SHARE = 0.9
SETTLED_BEFORE = 100e-9
RLINE = 10.0


# Netlist

def core_subckt(path):
    """The refbuf_core of the cells' netlist as one flat subcircuit, and the same with the probed nets as ports."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        cells = subcircuits(handle.read())
    if "refbuf_core" not in cells:
        raise BenchError(f"{path}: no refbuf_core subcircuit")
    ports = cells["refbuf_core"][0]
    cards = flatten(cells, "refbuf_core", ports)
    nets = {net.lower() for card in cards for net in card[1:device_nodes(card) + 1]}
    for net in PROBED:
        if net not in nets:
            raise BenchError(f"{path}: refbuf_core has no net {net}")
    body = "".join(" ".join(card) + "\n" for card in cards)
    core = f".subckt refbuf_core {' '.join(ports)}\n{body}.ends refbuf_core\n"
    probe = f".subckt refbuf_core_probe {' '.join(ports)} {' '.join(PROBED)}\n{body}.ends refbuf_core_probe\n"
    return core, probe


def spice_number(text):
    """A SPICE value such as 3.2e-14, 32f or 1.5meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        raise BenchError(f"not a value: {text}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12}[found.group(2)]
    return float(found.group(1)) * scale


def miller_capacitor(core):
    """Width and length of the one MIM between Z and OUT, and the wire capacitance between its plates.

    Other MIMs, such as the trim reference's own, are left alone."""
    mims, wiring = [], 0.0
    for line in core.splitlines():
        fields = line.split()
        if len(fields) < 3:
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        if len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            if ends != {"z", "out"}:
                continue
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sizes or "l" not in sizes:
                raise BenchError(f"the Miller MIM has no w or l: {line.strip()}")
            mims.append((spice_number(sizes["w"]), spice_number(sizes["l"])))
        elif fields[0].lower().startswith("cw") and ends == {"z", "out"}:
            wiring += spice_number(fields[3])
    if len(mims) != 1:
        raise BenchError(f"expected one MIM between Z and OUT in refbuf_core, found {len(mims)}")
    return mims[0], wiring


def mz_fingers(core, roles):
    """Device cards of MZ's fingers, with their nets renamed for the curvature deck."""
    nets = {"x1": "NX", "z": "NZ", "xnuller_vz": "NVZ", "xnuller_va": "NVA"}
    lines = []
    for line in core.splitlines():
        fields = line.split()
        if fields and roles.get(fields[0].lower()) == "xmz":
            for index in range(1, 5):
                if fields[index].lower() not in nets:
                    raise BenchError(f"MZ finger on an unexpected net: {line.strip()}")
                fields[index] = nets[fields[index].lower()]
            lines.append(" ".join(fields))
    if not lines:
        raise BenchError("no finger of MZ in refbuf_core")
    return lines


# Readers and fits

def read_print(path, names):
    """Values from an ngspice 'print > file' of scalars, one 'name = value' a line."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not found:
                raise measure.MeasureError(f"{path}: unreadable line: {line.strip()}")
            try:
                value = float(found.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: not a number: {line.strip()}")
            if not math.isfinite(value):
                raise measure.MeasureError(f"{path}: not finite: {line.strip()}")
            values[found.group(1).lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: lacks {', '.join(missing)}")
    return values


def read_complex(path):
    """Frequency and one complex response from an ngspice wrdata file."""
    frequency, real, imaginary = measure.read_table(path, 3)
    return frequency, [complex(re_part, im_part) for re_part, im_part in zip(real, imaginary)]


def band(frequency, values, low, high):
    chosen = [(f, v) for f, v in zip(frequency, values) if low <= f <= high]
    if len(chosen) < 3:
        raise measure.MeasureError(f"fewer than three points between {low:g} and {high:g} Hz")
    return chosen


def fit_pole(frequency, response, low, high):
    """Low-frequency value and equivalent pole (Hz) of response = dc / (1 + j f / pole).

    The value is read at the lowest frequency, and the pole from the phase between low and high by least
    squares of tan(-phase) = f / pole, so that the pole carries the delay of the mirror's doublet there."""
    if frequency[0] > low / 100:
        raise measure.MeasureError(f"the sweep starts at {frequency[0]:g} Hz, too close to {low:g} Hz")
    dc = response[0]
    if dc.real <= 0 or abs(dc.imag) > 0.01 * dc.real:
        raise measure.MeasureError("the low-frequency response is not a positive real value")
    points = band(frequency, response, low, high)
    lags = [(f, math.tan(-cmath.phase(value))) for f, value in points]
    if any(lag <= 0 for _, lag in lags):
        raise measure.MeasureError("the response does not lag as one pole")
    inverse = sum(f * lag for f, lag in lags) / sum(f * f for f, _ in lags)
    return dc.real, 1 / inverse


def fit_highpass(frequency, response, low, high):
    """Share and time constant of response = share s tau / (1 + s tau), by least squares of 1/response on 1/s."""
    points = band(frequency, response, low, high)
    # 1/response = 1/share + 1/(share tau s): the real part gives 1/share, the imaginary part 1/(share tau)
    inverse = [(2 * math.pi * f, 1 / value) for f, value in points]
    offset = sum(value.real for _, value in inverse) / len(inverse)
    weight = sum(1 / (w * w) for w, _ in inverse)
    slope = -sum(value.imag / w for w, value in inverse) / weight
    if offset <= 0 or slope <= 0:
        raise measure.MeasureError("response does not rise as one high-pass")
    return 1 / offset, offset / slope


def mean_capacitance(frequency, admittance, low, high):
    points = band(frequency, admittance, low, high)
    return sum(value.imag / (2 * math.pi * f) for f, value in points) / len(points)


def mean_conductance(frequency, admittance, low, high):
    points = band(frequency, admittance, low, high)
    return sum(value.real for _, value in points) / len(points)


def curvature(voltage, current, rest, swing):
    """Conductance at rest and the pinch-off margin of a triode channel, i = g0 (d - d^2 / (2 margin))."""
    points = [(v - rest, i) for v, i in zip(voltage, current) if abs(v - rest) <= swing * 1.001]
    if len(points) < 5:
        raise measure.MeasureError("too few points about the rest point")
    # least squares of i = a d + b d^2
    s2 = sum(d ** 2 for d, _ in points)
    s3 = sum(d ** 3 for d, _ in points)
    s4 = sum(d ** 4 for d, _ in points)
    t1 = sum(d * i for d, i in points)
    t2 = sum(d * d * i for d, i in points)
    determinant = s2 * s4 - s3 * s3
    if determinant <= 0:
        raise measure.MeasureError("curvature fit is singular")
    linear = (t1 * s4 - t2 * s3) / determinant
    square = (s2 * t2 - s3 * t1) / determinant
    if linear <= 0 or square >= 0:
        raise measure.MeasureError("the channel does not conduct as a triode device")
    return linear, -linear / (2 * square)


def settle_error(model, transistors):
    """Worse of up and down of 100 |t_model - t_transistors| / t_transistors."""
    errors = []
    for name in ("settle_up_ns", "settle_dn_ns"):
        if transistors[name] <= 0:
            raise measure.MeasureError(f"transistor {name} is not positive")
        errors.append(100 * abs(model[name] - transistors[name]) / transistors[name])
    return max(errors)


def settled_offset(times, vout, vin, stop):
    """VOUT - VIN averaged over the 5 us before stop, once it agrees with the 5 us before that."""
    error = [out - ref for out, ref in zip(vout, vin)]
    last = measure.window_mean(times, error, stop - 5e-6, stop)
    before = measure.window_mean(times, error, stop - 10e-6, stop - 5e-6)
    if abs(last - before) > SETTLED:
        raise measure.MeasureError(f"VOUT - VIN moves by {1e6 * (last - before):.1f} uV between the last two "
                                   f"5 us windows before {1e6 * stop:g} us, so it has not settled")
    return last


def table_offsets(path, stops):
    """Settled VOUT - VIN of a table of time, VOUT and VIN at each stop (s); None stands for the table's end."""
    times, vout, vin = measure.read_table(path, 3)
    return [settled_offset(times, vout, vin, times[-1] if stop is None else stop) for stop in stops]


def trim_lsb(offsets):
    """One trim step in V from the offsets at code 0 and at sign 1, magnitude 16, which must raise VOUT."""
    for code in (0, LSB_CODE):
        if code not in offsets:
            raise measure.MeasureError(f"no offset at trim code {code}")
    lsb = (offsets[LSB_CODE] - offsets[0]) / LSB_CODE
    if lsb <= 0:
        raise measure.MeasureError(f"code +{LSB_CODE} moves VOUT by {1e3 * LSB_CODE * lsb:.3f} mV; it must raise it")
    return lsb


def trim_shift(offsets):
    """Shift of VOUT - VIN at the compared code from its value at code 0 (V)."""
    for code in (0, TRIM_CODE):
        if code not in offsets:
            raise measure.MeasureError(f"no offset at trim code {code}")
    return offsets[TRIM_CODE] - offsets[0]


def trim_error(model, transistors):
    """abs(model shift - transistor shift) at the compared code (V), from offsets by code."""
    return abs(trim_shift(model) - trim_shift(transistors))


def enable_edges(times, en):
    """EN's one rising mid-edge and the falling one after it, or None if EN stays high to the end."""
    level = max(en) / 2
    if level < 0.25:
        raise measure.MeasureError("EN never rises")
    rising, falling = measure.crossings(times, en, level)
    if len(rising) != 1:
        raise measure.MeasureError(f"EN rises {len(rising)} times, not once")
    later = [when for when in falling if when > rising[0]]
    if len(later) > 1 or len(falling) > len(later):
        raise measure.MeasureError("EN falls other than once after it rises")
    return rising[0], (later[0] if later else None), level


def wake_time(times, en, vout, band=WAKE_BAND):
    """From EN's rising mid-edge until VOUT last enters band of its value just before EN falls again."""
    rise, fall, _ = enable_edges(times, en)
    stop = times[-1] if fall is None else fall - SETTLED_BEFORE
    return measure.settle_time(times, vout, rise, stop, band)


def first_rise(times, values, level, after, before):
    rising, _ = measure.crossings(times, values, level)
    found = [when for when in rising if after < when < before]
    if not found:
        raise measure.MeasureError(f"no rise through {level:.4g} between {after:.4g} and {before:.4g} s")
    return found[0]


def wake_figures(times, en, vout, folding, tail, full, band=WAKE_BAND):
    """Wake time, the bias's wake delay and the end of the soft start, each from EN's rising mid-edge (s).

    The pair pulls X1 down from VDD through M4C as soon as the tail conducts, while M4 is still off, so
    the bias's delay for the model is read on a copy of the two tail units that run from the wake. It is
    the dead time after which the tail's final current would have delivered the same charge as the copy by
    the time it reaches BIAS_SHARE of that current (the middle of a linear rise). The copy of M4 gives the
    moment the folding current reaches the same share, which is printed beside it. Both currents must flow
    into the copies' drains as they do in the core. The soft start ends when FULL rises through half of
    EN's high level."""
    rise, fall, level = enable_edges(times, en)
    if fall is None:
        raise measure.MeasureError("EN does not fall, so nothing marks the settled state")
    stop = fall - SETTLED_BEFORE
    finals = {}
    for current, device in ((tail, "the tail units"), (folding, "M4")):
        finals[device] = measure.value_at(times, current, stop)
        if finals[device] <= 0:
            raise measure.MeasureError(f"the copy of {device} carries {1e6 * finals[device]:.3g} uA at rest, "
                                       "not into its drain")
    tail_up = first_rise(times, tail, BIAS_SHARE * finals["the tail units"], rise, stop)
    charge = measure.window_mean(times, tail, rise, tail_up) * (tail_up - rise)
    return {
        "t_wake": measure.settle_time(times, vout, rise, stop, band),
        "t_bias": tail_up - charge / finals["the tail units"] - rise,
        "t_folding": first_rise(times, folding, BIAS_SHARE * finals["M4"], rise, stop) - rise,
        "t_soft": first_rise(times, full, level, rise, stop) - rise,
    }


def pulldown_resistance(times, en, vout, capacitance, line=RLINE):
    """Resistance from OUT to VSS that gives the fall of VOUT to 1/e of its value at EN's falling mid-edge,
    with the load's capacitance behind the line's resistance."""
    _, fall, _ = enable_edges(times, en)
    if fall is None:
        raise measure.MeasureError("EN does not fall")
    start = measure.value_at(times, vout, fall)
    if start <= 0.1:
        raise measure.MeasureError(f"VOUT is at {start:.3g} V when EN falls, so nothing discharges")
    _, falling = measure.crossings(times, vout, start / math.e)
    later = [when for when in falling if when > fall]
    if not later:
        raise measure.MeasureError("VOUT does not fall to 1/e of its value after EN falls")
    resistance = (later[0] - fall) / capacitance - line
    if resistance <= 0:
        raise measure.MeasureError("VOUT falls faster than the line alone allows")
    return resistance


def wake_error(model, transistors):
    """100 |t_model - t_transistors| / t_transistors of the wake."""
    if transistors <= 0:
        raise measure.MeasureError("the transistors' wake time is not positive")
    return 100 * abs(model - transistors) / transistors


def wake_table(path, capacitance):
    """Wake figures and the pull-down of a table of time, EN, VOUT, the copies of M4 and the tail, and FULL."""
    times, en, vout, folding, tail, full = measure.read_table(path, 6)
    figures = wake_figures(times, en, vout, folding, tail, full)
    figures["rpd"] = pulldown_resistance(times, en, vout, capacitance)
    return figures


# Runs

def fill(deck, includes, parameters):
    """The text of a plain deck with includes after its title, and parameters before its control block."""
    lines = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return command.fill(os.path.join(DECKS, deck), includes, lines)


def ngspice(folder, deck, includes, parameters=None, timeout=600):
    name = deck.replace("model_", "").replace(".sp", "")
    seconds = command.ngspice(folder, name, fill(deck, includes, parameters), timeout)
    print(f"model: {name} done in {seconds:.1f} s", file=sys.stderr)


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return name


def last_values(path, count):
    """Means over the last 5 us of a settled transient, column by column."""
    columns = measure.read_table(path, count + 1)
    times = columns[0]
    return [measure.window_mean(times, column, times[-1] - 5e-6, times[-1]) for column in columns[1:]]


def device_sums(devices, roles, prefix="xcore."):
    """Currents and conductances of each schematic device of the core, summed over its fingers."""
    sums, seen = {}, set()
    for instance, values in devices.items():
        found = re.fullmatch(rf"(?:m\.)?{re.escape(prefix)}([^.]+)(?:\.m[^.]*)?", instance)
        if not found:
            continue
        name = roles.get(found.group(1))
        if name is None:
            continue
        seen.add(found.group(1))
        device = sums.setdefault(name, {"id": 0.0, "gm": 0.0, "gds": 0.0})
        for key in device:
            device[key] += abs(values[key])

    # ngspice's show table cuts names at 21 characters, which would drop a finger unseen
    for name in ("xm5", "xm8", "xm9"):
        lost = sorted(finger for finger, role in roles.items() if role == name and finger not in seen)
        if lost:
            raise BenchError(f"the operating point lacks {name} fingers {', '.join(lost)}")
    return sums


def block_parameters(env):
    folder = env["dir"]
    core, probe = core_subckt(env["netlist"])
    optable.NETLIST = os.path.join(folder, write(folder, "refbuf_core.spice", "* refbuf_core, flat\n" + core))
    probe_file = write(folder, "refbuf_core_probe.spice",
                       "* refbuf_core with its inner nets X1, Z, VZ and VA as ports\n" + probe)
    roles, _ = optable.read_netlist()
    mim, plate_wiring = miller_capacitor(core)
    cells = [env["header"], env["netlist"], probe_file]

    # operating point and the test bus
    ngspice(folder, "model_op.sp", cells, {"rtester": RTESTER})
    vout, vin, x1, vz, va, supply, tg_in, tg_bus, tap_bus = last_values(os.path.join(folder, "op_nodes.txt"), 9)
    devices = device_sums(optable.read_show(os.path.join(folder, "op_devices.txt")), roles)
    if tg_bus <= 0 or tap_bus <= 0:
        raise BenchError("the test bus reads nothing")

    # small-signal blocks, at an operating point that must be the transient's
    ngspice(folder, "model_ac.sp", cells, {"mim_w": mim[0], "mim_l": mim[1]})
    op = read_print(os.path.join(folder, "ac_op.txt"), ["v(x1a)", "v(outa)", "v(x1b)", "v(x1c)", "v(x1d)"])
    for name, settled in (("v(x1a)", x1), ("v(x1b)", x1), ("v(x1c)", x1), ("v(x1d)", x1), ("v(outa)", vout)):
        if abs(op[name] - settled) > 2e-3:
            raise BenchError(f"AC operating point {name} = {op[name]:.4f} V against {settled:.4f} V settled")
    responses = {}
    for name in ("gm", "yx1", "yx1z", "yout", "hbp", "mim"):
        frequency, responses[name] = read_complex(os.path.join(folder, f"ac_{name}.txt"))
        if len(frequency) != 181:
            raise measure.MeasureError(f"ac_{name}.txt: {len(frequency)} points, not the 181 of the sweep")
    gm1, p1f = fit_pole(frequency, responses["gm"], 1e6, 30e6)
    share, recovery = fit_highpass(frequency, responses["hbp"], 100e3, 3e6)
    g1 = responses["yx1"][0].real
    if g1 <= 0:
        raise measure.MeasureError("no positive conductance at X1 at the lowest frequency")

    # MZ's pinch-off margin from its own curve, which does not depend on its width
    fingers = write(folder, "mz_fingers.spice", "* MZ's fingers on the nets of the curvature deck\n"
                    + "\n".join(mz_fingers(core, roles)) + "\n")
    ngspice(folder, "model_mz.sp", [env["header"], fingers], {"x1_rest": x1, "vz_rest": vz, "va_rest": va})
    offset, current = measure.read_table(os.path.join(folder, "mz_curve.txt"), 2)
    _, margin = curvature(offset, [-value for value in current], 0.0, SWING)

    gm8 = devices["xm8"]["gm"]
    parameters = {
        "GM1": gm1,
        "P1F": p1f,
        "ITAIL": devices["xm5"]["id"],
        "A1": gm1 / g1,
        "CX1": mean_capacitance(frequency, responses["yx1z"], 1e6, 30e6),
        "VX1Q": x1,
        "VEFFZ": margin,
        "CC": mean_capacitance(frequency, responses["mim"], 1e3, 10e6) + plate_wiring,
        "GM8": gm8,
        "A2": gm8 / (devices["xm8"]["gds"] + devices["xm9"]["gds"]),
        "I9": devices["xm9"]["id"],
        "GM9": devices["xm9"]["gm"],
        "HBP": share,
        "TBP": recovery,
        # at the top of the sweep CC is a short, so the Miller branch adds only RZ in parallel
        "COUT": responses["yout"][-1].imag / (2 * math.pi * frequency[-1]),
        "VOUTQ": vout,
        "VOS": vin - vout,
        "IDD": -supply,
        "RON": RTESTER * (tg_in / tg_bus - 1),
        "IBIAS": tap_bus / RTESTER,
        "RTESTER": RTESTER,
    }
    # the transistors' own RZ gm8, for the record; the model keeps the tracking law
    rz_gm8 = gm8 / mean_conductance(frequency, responses["yx1z"], 1e6, 30e6)
    return parameters, rz_gm8


def transistor_trim(env):
    """VOUT - VIN of the whole buffer at codes 0, +16 and -31, each from its own settled transient."""
    folder = env["dir"]
    ngspice(folder, "model_trim.sp", [env["header"], env["netlist"]])
    return {code: table_offsets(os.path.join(folder, f"trim_{code}.txt"), [None])[0]
            for code in (0, LSB_CODE, TRIM_CODE)}


def transistor_step(env):
    folder = os.path.join(env["dir"], "transistors")
    os.makedirs(folder, exist_ok=True)
    ngspice(folder, "model_step.sp", [env["header"], env["netlist"]])
    return measure.settling_table(folder)


def transistor_wake(env, cout):
    """The wake of the whole macro into WAKE_LOAD, and the pull-down of its entry into power-down."""
    folder = env["dir"]
    ngspice(folder, "model_wake.sp", [env["header"], env["netlist"]], {"cload": WAKE_LOAD})
    return wake_table(os.path.join(folder, "wake.txt"), WAKE_LOAD + cout)


def icarus(env, bench, parameters, top, settings):
    """Compile and run one Icarus bench of the model, with this run's parameters as defparams."""
    folder = os.path.join(env["dir"], "model")
    os.makedirs(folder, exist_ok=True)
    name = top.replace("refbuf_model_", "")
    lines = ["// refbuf model parameters of this run, written by benches/model.py", "module refbuf_model_corner;"]
    lines += [f"    defparam {top}.dut.{key} = {value:.9g};" for key, value in parameters.items()]
    lines += [f"    defparam {top}.{key} = {value};" for key, value in settings.items()]
    lines += ["endmodule", ""]
    write(folder, f"corner_{name}.sv", "\n".join(lines))
    command.run(["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top, "-s", "refbuf_model_corner",
         MODEL, bench, f"corner_{name}.sv"], folder, f"iverilog_{name}.log", 120)
    seconds = command.run(["vvp", "-n", f"{name}.vvp"], folder, f"vvp_{name}.log", 300)
    print(f"model: Icarus {name} done in {seconds:.1f} s", file=sys.stderr)
    return folder


def model_step(env, parameters):
    """The step bench on the model, at code 0."""
    folder = icarus(env, MODEL_STEP, parameters, "refbuf_model_step", {"VDD": f"{env['vdd']:.9g}"})
    return measure.settling_table(folder)


def model_trim(env, parameters):
    """VOUT - VIN of the model at code 0 and then at the compared code, each settled for 15 us."""
    folder = icarus(env, MODEL_TRIM, parameters, "refbuf_model_trim",
                    {"VDD": f"{env['vdd']:.9g}", "CODE": str(TRIM_CODE)})
    zero, coded = table_offsets(os.path.join(folder, "trim.txt"), [15e-6, 30e-6])
    return {0: zero, TRIM_CODE: coded}


def model_wake(env, parameters):
    """The wake bench on the model, into the same load as the transistors'."""
    folder = icarus(env, MODEL_WAKE, dict(parameters, CL=WAKE_LOAD), "refbuf_model_wake",
                    {"VDD": f"{env['vdd']:.9g}"})
    return wake_time(*measure.read_table(os.path.join(folder, "wake.txt"), 3))


def main():
    started = time.time()
    try:
        env = command.environment()
        parameters, rz_gm8 = block_parameters(env)
        offsets = transistor_trim(env)
        parameters["LSB"] = trim_lsb(offsets)
        wake = transistor_wake(env, parameters["COUT"])
        parameters.update({"T_BIAS": wake["t_bias"], "T_SOFT": wake["t_soft"], "RPD": wake["rpd"]})
        transistors = transistor_step(env)
        model = model_step(env, parameters)
        error = settle_error(model, transistors)
        model_offsets = model_trim(env, parameters)
        trim_err = trim_error(model_offsets, offsets)
        model_wake_time = model_wake(env, parameters)
        wake_err = wake_error(model_wake_time, wake["t_wake"])
    except (BenchError, measure.MeasureError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    figures = {
        "gm1_us": 1e6 * parameters["GM1"],
        "p1f_mhz": 1e-6 * parameters["P1F"],
        "itail_ua": 1e6 * parameters["ITAIL"],
        "a1": parameters["A1"],
        "cx1_ff": 1e15 * parameters["CX1"],
        "veffz_mv": 1e3 * parameters["VEFFZ"],
        "cc_pf": 1e12 * parameters["CC"],
        "gm8_ms": 1e3 * parameters["GM8"],
        "a2": parameters["A2"],
        "i9_ua": 1e6 * parameters["I9"],
        "hbp": parameters["HBP"],
        "tbp_ns": 1e9 * parameters["TBP"],
        "cout_ff": 1e15 * parameters["COUT"],
        "vos_uv": 1e6 * parameters["VOS"],
        "idd_ua": 1e6 * parameters["IDD"],
        "ron_kohm": 1e-3 * parameters["RON"],
        "ibias_ua": 1e6 * parameters["IBIAS"],
        "lsb_uv": 1e6 * parameters["LSB"],
        "rz_gm8_transistors": rz_gm8,
        "t_tran_up_ns": transistors["settle_up_ns"],
        "t_tran_dn_ns": transistors["settle_dn_ns"],
        "t_model_up_ns": model["settle_up_ns"],
        "t_model_dn_ns": model["settle_dn_ns"],
        "settle_err_pct": error,
        "trim_tran_mv": 1e3 * trim_shift(offsets),
        "trim_model_mv": 1e3 * trim_shift(model_offsets),
        "trim_err_mv": 1e3 * trim_err,
        "rpd_kohm": 1e-3 * parameters["RPD"],
        "t_bias_us": 1e6 * parameters["T_BIAS"],
        "t_folding_us": 1e6 * wake["t_folding"],
        "t_soft_us": 1e6 * parameters["T_SOFT"],
        "t_wake_tran_us": 1e6 * wake["t_wake"],
        "t_wake_model_us": 1e6 * model_wake_time,
        "wake_err_pct": wake_err,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: done in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
