#!/usr/bin/env python3
"""refbuf trim search, as the production tester runs it"""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "trimsearch.sp")

# test conditions of the production trim
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
FULL_CODE = 31


class BenchError(Exception):
    pass


# Search

def search(read):
    """Sign, then successive approximation of the magnitude, then the best of the code and its neighbours.

    read(code) gives VOUT - VIN in mV at a signed code, where a positive code raises VOUT.
    Returns the chosen code and every offset read, by code."""
    offsets = {}

    def offset(code):
        if code not in offsets:
            offsets[code] = read(code)
        return offsets[code]

    start = offset(0)
    # a positive offset is corrected by lowering VOUT, with a negative code
    sign = -1 if start > 0 else 1
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        trial = magnitude + bit
        # keep the bit while the correction has not overshot
        if offset(sign * trial) * start > 0:
            magnitude = trial
    code = sign * magnitude
    candidates = [near for near in (code - 1, code, code + 1) if -FULL_CODE <= near <= FULL_CODE]
    best = min(candidates, key=lambda near: (abs(offset(near)), abs(near)))
    return best, offsets


# Runs

def fill(deck, lines):
    """The plain deck with lines added after its title, and before its control block."""
    with open(deck) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    head = [line for line in lines if not line.startswith(".param") and not line.startswith(".temp")]
    tail = [line for line in lines if line.startswith(".param") or line.startswith(".temp")]
    if ".control" not in body:
        raise BenchError(f"{deck}: no control block")
    before, _, after = body.partition(".control")
    return "\n".join([title, *head, before.rstrip("\n"), "", "* conditions of this reading", *tail, "",
                      ".control" + after])


def ngspice(folder, name, text, timeout=300):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {timeout} s")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    with open(log) as handle:
        for line in handle:
            if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower():
                raise BenchError(f"{name}: ngspice: {line.strip()}")


def reader(env, temp, vdd, label):
    """A function that reads VOUT - VIN in mV at one code, at the given temperature and supply."""

    def read(code):
        name = f"{label}_{'m' if code < 0 else 'p'}{abs(code)}"
        lines = [f".include {env['header']}", f".include {env['netlist']}",
                 f".temp {temp:g}", f".param vdd={vdd:g} trim={code}"]
        started = time.time()
        ngspice(env["dir"], name, fill(DECK, lines))
        table = os.path.join(env["dir"], name + ".txt")
        os.replace(os.path.join(env["dir"], "trimsearch.txt"), table)
        times, vout, vin = measure.read_table(table, 3)
        error = [out - ref for out, ref in zip(vout, vin)]
        # the last microsecond of a settled run
        value = 1e3 * measure.window_mean(times, error, times[-1] - 1e-6, times[-1])
        print(f"trimsearch: {label} code {code:+d}: {value:+.4f} mV ({time.time() - started:.1f} s)",
              file=sys.stderr)
        return value

    return read


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        env[key] = os.environ[name]
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{env[key]}: missing")
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    return env


def main():
    started = time.time()
    try:
        env = environment()
        code, offsets = search(reader(env, TRIM_TEMP, TRIM_VDD, "trim"))
        # the same mismatch draw at the corner's own supply and temperature
        corner = reader(env, env["temp"], env["vdd"], "corner")
        trimmed = corner(code)
        untrimmed = trimmed if code == 0 else corner(0)
    except (BenchError, measure.MeasureError, OSError) as problem:
        print(f"trimsearch: {problem}", file=sys.stderr)
        return 1

    figures = {
        "code": code,
        "residual_mv": abs(offsets[code]),
        "trimmed_mv": abs(trimmed),
        "untrimmed_mv": untrimmed,
        "trimmed_signed_mv": trimmed,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trimsearch: {len(offsets) + (1 if code == 0 else 2)} readings in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
