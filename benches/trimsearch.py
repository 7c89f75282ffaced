#!/usr/bin/env python3
"""refbuf trim search, as the production tester runs it"""

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import command  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "trimsearch.sp")

# test conditions of the production trim
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
FULL_CODE = 31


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

def reader(env, temp, vdd, label):
    """A function that reads VOUT - VIN in mV at one code, at the given temperature and supply."""

    def read(code):
        name = f"{label}_{'m' if code < 0 else 'p'}{abs(code)}"
        lines = [f".temp {temp:g}", f".param vdd={vdd:g} trim={code}"]
        seconds = command.ngspice(env["dir"], name, command.fill(DECK, [env["header"], env["netlist"]], lines))
        table = os.path.join(env["dir"], name + ".txt")
        os.replace(os.path.join(env["dir"], "trimsearch.txt"), table)
        times, vout, vin = measure.read_table(table, 3)
        value = measure.settled_offset_mv(times, [out - ref for out, ref in zip(vout, vin)])
        print(f"trimsearch: {label} code {code:+d}: {value:+.4f} mV ({seconds:.1f} s)",
              file=sys.stderr)
        return value

    return read


def main():
    started = time.time()
    try:
        env = command.environment(temperature=True)
        code, offsets = search(reader(env, TRIM_TEMP, TRIM_VDD, "trim"))
        # the same mismatch draw at the corner's own supply and temperature
        corner = reader(env, env["temp"], env["vdd"], "corner")
        trimmed = corner(code)
        untrimmed = trimmed if code == 0 else corner(0)
    except (command.BenchError, measure.MeasureError, OSError) as problem:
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
