#!/usr/bin/env python3
"""refbuf command-bench runs"""

import os
import re
import subprocess
import time


class BenchError(Exception):
    pass


def environment(temperature=False):
    """The run folder, header, netlist and supply that signoff gives a command bench, and its temperature."""
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "vdd": "SIGNOFF_VDD"}
    if temperature:
        names["temp"] = "SIGNOFF_TEMP"
    env = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        env[key] = os.environ[name]
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{env[key]}: missing")
    env["vdd"] = float(env["vdd"])
    if temperature:
        env["temp"] = float(env["temp"])
    return env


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


def fill(path, includes, lines):
    """The text of a plain deck with includes after its title, and lines before its control block."""
    with open(path) as handle:
        text = handle.read()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{path}: no title line")
    if body.count("\n.control\n") != 1:
        raise BenchError(f"{path}: expected one control block")
    before, _, after = body.partition("\n.control\n")
    head = [title, *[f".include {name}" for name in includes], before.rstrip("\n"), ""]
    if lines:
        head += ["* conditions of this run", *lines, ""]
    return "\n".join(head + [".control", after])


def ngspice(folder, name, text, timeout=600):
    """Run one deck in the run folder; any error line in its log fails the run."""
    # The decks include src/ and benches/ files by relative path, which ngspice finds through the
    # sourcepath of signoff's start-up file.
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    seconds = run(["ngspice", "-b", path], folder, name + ".log", timeout)
    with open(os.path.join(folder, name + ".log")) as handle:
        for line in handle:
            if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower():
                raise BenchError(f"{name}: ngspice: {line.strip()}")
    return seconds
