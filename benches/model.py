#!/usr/bin/env python3
"""refbuf real-number model against the transistors"""

import cmath
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import optable  # noqa: E402

MODEL = os.path.join(ROOT, "model", "refbuf_model.sv")
MODEL_BENCH = os.path.join(ROOT, "model", "refbuf_model_step.sv")
TOP = os.path.join(ROOT, "src", "refbuf.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")

VIN = 1.2
RTESTER = 100e3
# excursion of X1 while the tail steers in a 100 mV step, for the curvature of MZ
SWING = 0.04


class BenchError(Exception):
    pass


# Decks

def deck_header(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def op_deck(env):
    """Settled transient at VIN 1.2 V: node voltages, supply current, every finger, and the test bus."""
    return "\n".join([
        "* refbuf model parameters: operating point from a settled transient",
        *deck_header(env),
        f".include {TOP}",
        f".param vin={VIN} cload=10p",
        "",
        "* buffer as in the benches, test bus off",
        "vdd VDD 0 pwl(0 0 1u {vdd})",
        "vsig SIG 0 {vin}",
        "rsig SIG VIN 5k",
        f".include {FIXTURE}",
        "",
        "* test bus on its own supply: output gate on, then bias tap on, each into a tester",
        "vddt TVDD 0 pwl(0 0 1u {vdd})",
        "xbiasv TVDD 0 TBPV TBPFV TBPCV TBNV TBNCV refbuf_bias",
        "voutv TOUTV 0 {vin}",
        "rselv TVDD TSELV 100",
        "xatbv TVDD 0 TOUTV TATBV TSELV 0 TBPV refbuf_atb",
        f"rtesterv TATBV 0 {RTESTER:g}",
        "xbiasi TVDD 0 TBPI TBPFI TBPCI TBNI TBNCI refbuf_bias",
        "vouti TOUTI 0 {vin}",
        "rseli TVDD TSELI 100",
        "xatbi TVDD 0 TOUTI TATBI 0 TSELI TBPI refbuf_atb",
        f"rtesteri TATBI 0 {RTESTER:g}",
        "",
        ".control",
        "save v(vout) v(vin) v(xdut.xcore.x1) v(xdut.xcore.xnuller_vz) v(xdut.xcore.xnuller_va) i(vdd)"
        " v(toutv) v(tatbv) v(tatbi)",
        "tran 20n 15u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata op_nodes.txt v(vout) v(vin) v(xdut.xcore.x1) v(xdut.xcore.xnuller_vz) v(xdut.xcore.xnuller_va)"
        " i(vdd) v(toutv) v(tatbv) v(tatbi)",
        "show m : " + " ".join(optable.PARAMETERS) + " > op_devices.txt",
        ".endc",
        ".end",
        "",
    ])


def cell(suffix, broken=False):
    """Bias, core with X1 and Z as ports, and test bus wired as in refbuf; a broken loop leaves INN to the deck."""
    inn = f"INN{suffix}" if broken else f"OUT{suffix}"
    return [
        f"vsig{suffix} SIG{suffix} 0 {{vin}}",
        f"rsig{suffix} SIG{suffix} IN{suffix} 5k",
        f"xbias{suffix} VDD 0 VBP{suffix} VBPF{suffix} VBPC{suffix} VBN{suffix} VBNC{suffix} refbuf_bias",
        f"xcore{suffix} VDD 0 IN{suffix} {inn} OUT{suffix} VBP{suffix} VBPF{suffix} VBPC{suffix} "
        f"VBN{suffix} VBNC{suffix} X1{suffix} Z{suffix} refbuf_core_probe",
        f"xatb{suffix} VDD 0 OUT{suffix} ATB{suffix} 0 0 VBP{suffix} refbuf_atb",
        f"rbus{suffix} ATB{suffix} 0 10meg",
    ]


def ac_deck(env, mim):
    """Small-signal blocks; a 1 TH inductor closes the loop at DC only, 1 TF capacitors ground nodes for AC only."""
    width, length = mim
    return "\n".join([
        "* refbuf model parameters: small-signal blocks",
        *deck_header(env),
        ".include refbuf_core_probe.spice",
        f".param vin={VIN} cload=10p",
        "vdd VDD 0 {vdd}",
        "",
        "* stage 1 into X1 held at AC ground, driven at INN as the loop drives it",
        *cell("a", broken=True),
        "lfba OUTa INNa 1T",
        "cfba INNa DRVa 1T",
        "vdrva DRVa 0 dc 0 ac 1",
        "vpra X1a SHTa 0",
        "cshta SHTa 0 1T",
        "rlinea OUTa LOADa 10",
        "cla LOADa 0 {cload}",
        "",
        "* X1 driven, OUT at AC ground",
        *cell("b"),
        "cshtb OUTb 0 1T",
        "vdrvb DRVb 0 dc 0 ac 1",
        "cdrvb DRVb PRb 1T",
        "vprb PRb X1b 0",
        "",
        "* X1 driven, OUT and Z at AC ground",
        *cell("c"),
        "cshtc OUTc 0 1T",
        "czc Zc 0 1T",
        "vdrvc DRVc 0 dc 0 ac 1",
        "cdrvc DRVc PRc 1T",
        "vprc PRc X1c 0",
        "",
        "* OUT driven without its load, X1 at AC ground",
        *cell("d"),
        "cshtd X1d 0 1T",
        "vdrvd DRVd 0 dc 0 ac 1",
        "cdrvd DRVd PRd 1T",
        "vprd PRd OUTd 0",
        "",
        "* Miller capacitor alone, as extracted",
        "vmim MIM 0 dc 0 ac 1",
        f"xmim MIM 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
        "",
        ".control",
        "op",
        "print v(x1a) v(outa) v(x1b) v(x1c) v(x1d) > ac_op.txt",
        "ac dec 20 1 1g",
        "let gm = i(vpra)/v(inna)",
        "let yx1 = i(vprb)/v(x1b)",
        "let yx1z = i(vprc)/v(x1c)",
        "let yout = i(vprd)/v(outd)",
        "let hbp = v(vbpd)/v(outd)",
        "let ymim = -i(vmim)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ac_gm.txt gm",
        "wrdata ac_yx1.txt yx1",
        "wrdata ac_yx1z.txt yx1z",
        "wrdata ac_yout.txt yout",
        "wrdata ac_hbp.txt hbp",
        "wrdata ac_mim.txt ymim",
        ".endc",
        ".end",
        "",
    ])


def mz_deck(env, fingers, nodes):
    """Current of the extracted MZ fingers as X1 moves about its rest point with Z, VZ and VA held."""
    rest = nodes["x1"]
    # one 5 mV step beyond the swing on each side; the padded stop keeps the last point against rounding
    start, stop = rest - SWING - 0.005, rest + SWING + 0.0051
    return "\n".join([
        "* refbuf model parameters: MZ curvature",
        f".include {env['header']}",
        *fingers,
        f"vvz NVZ 0 {nodes['vz']:.9g}",
        f"vva NVA 0 {nodes['va']:.9g}",
        f"vz NZ 0 {rest:.9g}",
        f"vx NX 0 {rest:.9g}",
        ".control",
        f"dc vx {start:.9g} {stop:.9g} 0.005",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata mz_curve.txt i(vx)",
        ".endc",
        ".end",
        "",
    ])


def step_deck(env):
    """The step bench into 10 pF."""
    return "\n".join([
        "* refbuf step response into 10 pF",
        *deck_header(env),
        f".include {TOP}",
        ".param vin=1.2 cload=10p",
        "",
        "* supply from a 1 us ramp",
        "vdd VDD 0 pwl(0 0 1u {vdd})",
        "",
        "* 100 mV steps up at 8 us and down at 10 us, 1 ns edges, through 5 kOhm",
        "vsig SIG 0 pwl(0 1.1 8u 1.1 8.001u 1.2 10u 1.2 10.001u 1.1)",
        "rsig SIG VIN 5k",
        "",
        "* test bus off, load through 10 Ohm of line",
        f".include {FIXTURE}",
        "",
        ".control",
        "save v(vout)",
        "tran 1n 12u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.txt v(vout)",
        ".endc",
        ".end",
        "",
    ])


# Netlist

def core_subckt(path):
    """The refbuf_core subcircuit of the cells' netlist, and the same with X1 and Z as ports."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt refbuf_core (.*?)$(.*?)^\.ends refbuf_core\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{path}: no refbuf_core subcircuit")
    ports, body = found.group(1), found.group(2)
    nets = set(re.findall(r"\S+", body.lower()))
    for net in ("x1", "z"):
        if net not in nets:
            raise BenchError(f"{path}: refbuf_core has no net {net}")
    core = f".subckt refbuf_core {ports}{body}.ends refbuf_core\n"
    probe = f".subckt refbuf_core_probe {ports.strip()} x1 z{body}.ends refbuf_core_probe\n"
    return core, probe


def miller_capacitor(core):
    """Width and length of the MIM between Z and OUT, and the wire capacitance between its plates."""
    mims, wiring = [], 0.0
    for line in core.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            if {fields[1].lower(), fields[2].lower()} != {"z", "out"}:
                raise BenchError(f"the MIM is not between Z and OUT: {line.strip()}")
            sizes = dict(field.lower().split("=") for field in fields[4:] if "=" in field)
            mims.append((float(sizes["w"]), float(sizes["l"])))
        elif fields and fields[0].lower().startswith("cw") and {f.lower() for f in fields[1:3]} == {"z", "out"}:
            wiring += float(fields[3])
    if len(mims) != 1:
        raise BenchError(f"expected one MIM in refbuf_core, found {len(mims)}")
    return mims[0], wiring


def mz_fingers(core, roles):
    """Device lines of MZ's extracted fingers, with their nets renamed for the curvature deck."""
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


# Runs

def run(command, folder, log, timeout):
    started = time.time()
    with open(os.path.join(folder, log), "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{' '.join(command)}: timed out after {timeout} s")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return time.time() - started


def ngspice(folder, name, text, timeout=600):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    seconds = run(["ngspice", "-b", deck], folder, name + ".log", timeout)
    with open(os.path.join(folder, name + ".log")) as handle:
        for line in handle:
            if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower():
                raise BenchError(f"{name}: ngspice: {line.strip()}")
    print(f"model: {name} done in {seconds:.1f} s", file=sys.stderr)


def last_values(path, count):
    """Means over the last 5 us of a settled transient, column by column."""
    columns = measure.read_table(path, count + 1)
    times = columns[0]
    return [measure.window_mean(times, column, times[-1] - 5e-6, times[-1]) for column in columns[1:]]


def device_sums(devices, roles, prefix="xdut.xcore."):
    """Currents and conductances of each schematic device of the core, summed over its extracted fingers."""
    sums = {}
    for instance, values in devices.items():
        if not instance.startswith(prefix) or "." in instance[len(prefix):]:
            continue
        name = roles.get(instance[len(prefix):])
        if name is None:
            continue
        device = sums.setdefault(name, {"id": 0.0, "gm": 0.0, "gds": 0.0})
        for key in device:
            device[key] += abs(values[key])
    for name in ("xm5", "xm8", "xm9"):
        if name not in sums:
            raise BenchError(f"the operating point lacks {name}")
    return sums


def block_parameters(env):
    folder = env["dir"]
    core, probe = core_subckt(env["netlist"])
    with open(os.path.join(folder, "refbuf_core.spice"), "w") as handle:
        handle.write(core)
    with open(os.path.join(folder, "refbuf_core_probe.spice"), "w") as handle:
        handle.write(probe)
    optable.NETLIST = os.path.join(folder, "refbuf_core.spice")
    roles, _ = optable.read_netlist()
    mim, plate_wiring = miller_capacitor(core)

    # operating point and the test bus
    ngspice(folder, "op", op_deck(env))
    vout, vin, x1, vz, va, supply, tg_in, tg_bus, tap_bus = last_values(os.path.join(folder, "op_nodes.txt"), 9)
    devices = device_sums(optable.read_show(os.path.join(folder, "op_devices.txt")), roles)
    if tg_bus <= 0 or tap_bus <= 0:
        raise BenchError("the test bus reads nothing")

    # small-signal blocks, at an operating point that must be the transient's
    ngspice(folder, "ac", ac_deck(env, mim))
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
    ngspice(folder, "mz", mz_deck(env, mz_fingers(core, roles), {"x1": x1, "vz": vz, "va": va}))
    voltage, current = measure.read_table(os.path.join(folder, "mz_curve.txt"), 2)
    _, margin = curvature(voltage, [-value for value in current], x1, SWING)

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


def model_step(env, parameters):
    """The step bench on the model in Icarus, with the block parameters as defparams."""
    folder = os.path.join(env["dir"], "model")
    os.makedirs(folder, exist_ok=True)
    lines = ["// refbuf model parameters of this run, written by benches/model.py", "module refbuf_model_corner;"]
    lines += [f"    defparam refbuf_model_step.dut.{name} = {value:.9g};" for name, value in parameters.items()]
    lines += [f"    defparam refbuf_model_step.VDD = {env['vdd']:.9g};", "endmodule", ""]
    with open(os.path.join(folder, "corner.sv"), "w") as handle:
        handle.write("\n".join(lines))
    run(["iverilog", "-g2012", "-o", "step.vvp", "-s", "refbuf_model_step", "-s", "refbuf_model_corner",
         MODEL, MODEL_BENCH, "corner.sv"], folder, "iverilog.log", 120)
    seconds = run(["vvp", "-n", "step.vvp"], folder, "vvp.log", 300)
    print(f"model: Icarus done in {seconds:.1f} s", file=sys.stderr)
    return measure.bench_step(folder)


def transistor_step(env):
    folder = os.path.join(env["dir"], "transistors")
    os.makedirs(folder, exist_ok=True)
    ngspice(folder, "step", step_deck(env))
    return measure.bench_step(folder)


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        env[key] = os.environ[name]
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{env[key]}: missing")
    env["vdd"] = float(env["vdd"])
    return env


def main():
    started = time.time()
    try:
        env = environment()
        parameters, rz_gm8 = block_parameters(env)
        transistors = transistor_step(env)
        model = model_step(env, parameters)
        error = settle_error(model, transistors)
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
        "rz_gm8_transistors": rz_gm8,
        "t_tran_up_ns": transistors["settle_up_ns"],
        "t_tran_dn_ns": transistors["settle_dn_ns"],
        "t_model_up_ns": model["settle_up_ns"],
        "t_model_dn_ns": model["settle_dn_ns"],
        "settle_err_pct": error,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: done in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
