#!/usr/bin/env python3
"""Trim linearity over every code on 30 mismatch samples, written to doc/trimlin.rst"""

import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "sweeps/trimlin.toml"
BENCH = "trimlin"
CORNER = "tt"
SAMPLES = 30
CORES = 3
COMMAND = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES), "-j", str(CORES)]
RUNS = os.path.join(ROOT, "build", "signoff", "trimlin.sim.trimlin", "spec", BENCH)
OUTPUT = os.path.join(ROOT, "doc", "trimlin.rst")

# residual that the trim search must leave at 27 C and 1.8 V
RESIDUAL_MV = 0.25


class SummaryError(Exception):
    pass


# Run

def run():
    """Run the sweep, passing signoff's lines on as they come."""
    print(f"trimlin: {' '.join(COMMAND)}", flush=True)
    process = subprocess.Popen(COMMAND, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print(line, end="", flush=True)
    if process.wait() != 0:
        raise SummaryError(f"{' '.join(COMMAND)} exited with {process.returncode}")


def step_bound():
    """The largest step that the sweep's stretch row allows, in LSB."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row["figure"] == f"{BENCH}.max_step_lsb"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SummaryError(f"{CONFIG}: expected one row bounding {BENCH}.max_step_lsb")
    return rows[0]["max"]


def read_samples(folder, count):
    """Slot offsets of every sample, from the offsets file that the measurement leaves in each run."""
    if not os.path.isdir(folder):
        raise SummaryError(f"{folder}: missing")
    pattern = re.compile(rf"^{CORNER}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(folder)) if match)
    if found != list(range(1, count + 1)):
        raise SummaryError(f"{folder}: samples {found} rather than 1 to {count}")
    samples = {}
    for sample in found:
        path = os.path.join(folder, f"{CORNER}_sample_{sample}", measure.TRIMLIN_OFFSETS)
        try:
            samples[sample] = measure.read_trimlin_offsets(path)
        except measure.MeasureError as error:
            raise SummaryError(str(error))
    return samples


# Residual after the search

def normal_mass(low, high, sigma):
    """Probability that a zero-mean normal variable of the given sigma lies between low and high."""
    def below(value):
        if value == -math.inf:
            return 0.0
        if value == math.inf:
            return 1.0
        return 0.5 * math.erfc(-value / (sigma * math.sqrt(2)))

    return max(0.0, below(high) - below(low))


def residual_gaps(offsets, limit=RESIDUAL_MV):
    """Untrimmed offsets x, in mV, that no code brings within limit, as gaps inside the span and the two ends.

    A part with untrimmed offset x reads x + offsets[code] - offsets[0] at a code, so each code
    covers the x within limit of its own correction, negated. The gaps are what no code covers."""
    centres = sorted(offsets[0] - value for value in offsets.values())
    gaps = []
    reach = centres[0] + limit
    for centre in centres[1:]:
        if centre - limit > reach:
            gaps.append((reach, centre - limit))
        reach = max(reach, centre + limit)
    return gaps, (centres[0] - limit, reach)


def residual_fraction(offsets, sigma, limit=RESIDUAL_MV):
    """Share of parts, by a normal offset of the given sigma, whose best code leaves more than limit.

    Returns the share in the gaps inside the span and the share beyond it."""
    if not sigma > 0:
        raise SummaryError(f"offset sigma {sigma} is not positive")
    gaps, (low, high) = residual_gaps(offsets, limit)
    inside = sum(normal_mass(start, stop, sigma) for start, stop in gaps)
    beyond = normal_mass(-math.inf, low, sigma) + normal_mass(high, math.inf, sigma)
    return inside, beyond


def summarise(samples):
    """Per-sample figures and the summary over the samples, from slot offsets by sample."""
    if len(samples) < 2:
        raise SummaryError("fewer than two samples")
    rows = {}
    for sample, slots in samples.items():
        try:
            offsets = measure.trimlin_offsets(slots)
            figures = measure.trimlin_figures(offsets)
        except measure.MeasureError as error:
            raise SummaryError(f"sample {sample}: {error}")
        figures["zero_split_uv"] = 1e3 * (slots[32] - slots[0])
        figures["carry_steps_mv"] = [offsets[high] - offsets[low] for low, high in measure.TRIMLIN_CARRIES]
        figures["carry_steps_lsb"] = [step / figures["lsb_mv"] for step in figures["carry_steps_mv"]]
        rows[sample] = (offsets, figures)

    zeros = [figures["offset_mv"] for _, figures in rows.values()]
    sigma = statistics.stdev(zeros)
    inside, beyond = [], []
    for sample, (offsets, figures) in rows.items():
        figures["gap_fraction"], figures["beyond_fraction"] = residual_fraction(offsets, sigma)
        inside.append(figures["gap_fraction"])
        beyond.append(figures["beyond_fraction"])

    steepest = max(rows, key=lambda sample: rows[sample][1]["max_step_lsb"])
    carries = [figures["carry_dnl_lsb"] for _, figures in rows.values()]
    worst_carry = max(rows, key=lambda sample: abs(rows[sample][1]["carry_dnl_lsb"]))
    return {
        "samples": {sample: figures for sample, (_, figures) in rows.items()},
        "sigma_mv": sigma,
        "mean_mv": statistics.mean(zeros),
        "max_step_lsb": rows[steepest][1]["max_step_lsb"],
        "max_step_sample": steepest,
        "max_step_code": rows[steepest][1]["max_step_code"],
        "carry_low_lsb": min(carries),
        "carry_high_lsb": max(carries),
        "carry_worst_lsb": rows[worst_carry][1]["carry_dnl_lsb"],
        "carry_worst_sample": worst_carry,
        "lsb_low_mv": min(figures["lsb_mv"] for _, figures in rows.values()),
        "lsb_high_mv": max(figures["lsb_mv"] for _, figures in rows.values()),
        "carry_step_low_lsb": min(min(figures["carry_steps_lsb"]) for _, figures in rows.values()),
        "carry_step_high_lsb": max(max(figures["carry_steps_lsb"]) for _, figures in rows.values()),
        "carry_step_low_mv": min(min(figures["carry_steps_mv"]) for _, figures in rows.values()),
        "carry_step_high_mv": max(max(figures["carry_steps_mv"]) for _, figures in rows.values()),
        "gap_fraction": statistics.mean(inside),
        "gap_samples": sum(1 for value in inside if value > 0),
        "beyond_fraction": statistics.mean(beyond),
        "zero_split_uv": max(abs(figures["zero_split_uv"]) for _, figures in rows.values()),
    }


# Document

def layout_cells():
    with open(os.path.join(ROOT, "signoff", "refbuf.toml"), "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    other = [cell["name"] for cell in cells if not cell.get("layout")]
    return drawn, other


def step_place(code):
    return f"{code:+d} to {code + 1:+d}"


def share(value):
    """A share of parts as a plain fraction, exactly 0 where nothing is left."""
    return "0" if value == 0 else f"{value:.2g}"


def document(summary, bound, minutes):
    drawn, other = layout_cells()
    if drawn:
        source = (f"the extracted layout of {', '.join(drawn)},\nwith {' and '.join(other)} simulated from their "
                  "schematics")
    else:
        source = "the schematics of every cell"
    samples = summary["samples"]
    lines = [
        ".. generated by scripts/trimlin.py (make trimlin); do not edit", "",
        "Trim linearity", "==============", "",
        "The trim DAC was stepped through every signed code from -31 to +31 in one transient on each of",
        f"{len(samples)} mismatch samples at tt (27 C, 1.8 V), in one run that took {minutes:.1f} minutes::",
        "",
        f"   {' '.join(COMMAND)}",
        "",
        f"Its figures come from {source}.",
        "",
        "The deck (benches/trimlin.sp) drives the trim pins as a six-bit counter, 1 us a count after a 7 us lead-in",
        "for the supply ramp. The sign bit is the counter's top bit, so the codes run from -0 to -31 and then from",
        "+0 to +31. Each code's offset is the mean of VOUT - VIN over the last quarter of its slot, and code 0 is the",
        "mean of its two slots. Those two readings of code 0 differ by at most "
        f"{summary['zero_split_uv']:.1f} uV in any sample, although the",
        "second follows a jump of 31 codes.",
        "",
        "Summary", "-------", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Figure", "     - Value",
        "   * - LSB, the full span over 62",
        f"     - {summary['lsb_low_mv']:.4f} to {summary['lsb_high_mv']:.4f} mV",
        "   * - Largest step between adjacent codes",
        f"     - {summary['max_step_lsb']:.3f} LSB, sample {summary['max_step_sample']}, codes "
        f"{step_place(summary['max_step_code'])}",
        "   * - Major-carry DNL (-16 to -15 and +15 to +16), the worse of each sample, range",
        f"     - {summary['carry_low_lsb']:+.3f} to {summary['carry_high_lsb']:+.3f} LSB",
        "   * - Major-carry steps of every sample, range",
        f"     - {summary['carry_step_low_lsb']:.3f} to {summary['carry_step_high_lsb']:.3f} LSB "
        f"({summary['carry_step_low_mv']:.3f} to {summary['carry_step_high_mv']:.3f} mV)",
        "   * - Major-carry DNL, worst",
        f"     - {summary['carry_worst_lsb']:+.3f} LSB, sample {summary['carry_worst_sample']}",
        "   * - Offset at code 0, sigma and mean of the samples",
        f"     - {summary['sigma_mv']:.3f} mV and {summary['mean_mv']:+.3f} mV",
        f"   * - Share of parts whose residual after the search can exceed {RESIDUAL_MV} mV",
        f"     - {share(summary['gap_fraction'])}, from gaps in {summary['gap_samples']} of {len(samples)} samples",
        "   * - Share of parts whose offset lies beyond the span",
        f"     - {share(summary['beyond_fraction'])}",
        "",
        f"The residual share is worked out on each sample's own transfer curve. The untrimmed offsets that the best code",
        f"leaves more than {RESIDUAL_MV} mV from zero form gaps between the codes' corrections, and each gap is weighted",
        "with a normal density of zero mean and the sigma above, taken from the offsets at code 0 of the same",
        f"{len(samples)} samples (their sample standard deviation). The share is the mean of those weights over the samples.",
        "Offsets beyond the full code on either side are counted apart, because no code reaches them.",
        "",
    ]
    above = sum(1 for figures in samples.values() if figures["max_step_lsb"] > bound)
    lines += [f"The sweep's stretch row trimlin_step bounds the largest step by {bound:g} LSB, the DNL of",
              f"{bound - 1:g} LSB that the search needs. It gates nothing. In this run the largest step exceeds it",
              f"in {above} of {len(samples)} samples.",
              ""]
    lines += [
        "Samples", "-------", "",
        "Steps and DNL are in LSB of the sample's own full span over 62. The carry DNL is the step minus 1 LSB at",
        "whichever major carry is further from 1 LSB.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Sample", "     - Offset at code 0 (mV)", "     - LSB (mV)", "     - Largest step (LSB)",
        "     - Between codes", "     - Carry DNL (LSB)",
    ]
    for sample in sorted(samples):
        figures = samples[sample]
        lines += [f"   * - {sample}", f"     - {figures['offset_mv']:+.3f}", f"     - {figures['lsb_mv']:.4f}",
                  f"     - {figures['max_step_lsb']:.3f}", f"     - {step_place(figures['max_step_code'])}",
                  f"     - {figures['carry_dnl_lsb']:+.3f}"]
    lines += ["", "Run ``make trimlin`` to record it again."]
    return "\n".join(lines) + "\n"


def main():
    started = time.time()
    try:
        bound = step_bound()
        run()
        samples = read_samples(RUNS, SAMPLES)
        print(f"trimlin: read {len(samples)} samples from {os.path.relpath(RUNS, ROOT)}", flush=True)
        summary = summarise(samples)
    except SummaryError as error:
        print(f"trimlin: {error}", file=sys.stderr)
        return 1
    text = document(summary, bound, (time.time() - started) / 60)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    print(f"trimlin: largest step {summary['max_step_lsb']:.3f} LSB, carry DNL {summary['carry_low_lsb']:+.3f} "
          f"to {summary['carry_high_lsb']:+.3f} LSB, residual share {share(summary['gap_fraction'])}; "
          f"written to {os.path.relpath(OUTPUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
