#!/usr/bin/env python3
# ======================================================================
# plots.py  datasheet curves from a sign-off run's bench logs
# ======================================================================
"""Draws the datasheet's PNG curves from the logs and waveforms of a sign-off run.

Usage: python3 tools/plots.py [RUN_FOLDER] [OUT_FOLDER]
RUN_FOLDER defaults to build/signoff/dibble_ladder/spec, OUT_FOLDER to doc/img.
"""

import re
import sys
from pathlib import Path

LSB = 100e-6 / 64
CODES = 64
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BadRecord(ValueError):
    """A log or waveform that cannot be read as expected."""


# ---- ngspice print tables ------------------------------------------------------
def read_vector(text, name):
    """The values of vector NAME from an ngspice 'print NAME' table, in index order."""
    values = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "Index" and words[1] == name:
            inside = True
            continue
        if not inside or not words or set(line.strip()) == {"-"}:
            continue
        if len(words) == 2 and re.fullmatch(r"\d+", words[0]) and re.fullmatch(NUMBER, words[1]):
            values[int(words[0])] = float(words[1])
        elif words[0] == "Index":
            inside = False
        else:
            inside = False
    if not values:
        raise BadRecord(f"no table of {name} in the log")
    if sorted(values) != list(range(len(values))):
        raise BadRecord(f"the table of {name} has gaps")
    return [values[index] for index in range(len(values))]


# ---- linearity -------------------------------------------------------------------
def dnl_inl(currents):
    """Endpoint-fitted DNL (codes 1 to 63) and INL (codes 0 to 63), in LSB."""
    if len(currents) != CODES:
        raise BadRecord(f"{len(currents)} codes where {CODES} are needed")
    step = (currents[-1] - currents[0]) / (CODES - 1)
    if not step > 0:
        raise BadRecord("full scale is not above zero scale")
    dnl = [(currents[code] - currents[code - 1]) / step - 1 for code in range(1, CODES)]
    inl = [(currents[code] - currents[0]) / step - code for code in range(CODES)]
    return dnl, inl


# ---- waveforms -------------------------------------------------------------------
def read_wrdata(path, columns):
    """Time and COLUMNS value columns of an ngspice wrdata file (time, value pairs)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BadRecord(f"{path}:{number} is not {columns} time and value pairs")
        rows.append([float(word) for word in words])
    if not rows:
        raise BadRecord(f"{path} holds no samples")
    time = [row[0] for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(columns)]


# ---- drawing -----------------------------------------------------------------------
def draw(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        dnl, inl = dnl_inl(read_vector((run / "linearity" / f"{corner}_sample_1" / "run.log").read_text(), "current"))
        axes[0].plot(range(1, CODES), dnl, marker=".", label=corner)
        axes[1].plot(range(CODES), inl, marker=".", label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True)
    figure.suptitle("Linearity, schematic, mismatch sample 1", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=80)

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        time, (iout, vg) = read_wrdata(run / "step" / corner / "step.dat", 2)
        axes[0].plot([t * 1e9 for t in time], [i / LSB for i in iout], label=corner)
        axes[1].plot([t * 1e9 for t in time], [(v - vg[-1]) * 1e3 for v in vg], label=corner)
    axes[0].set_ylabel("IOUT (LSB)")
    axes[1].set_ylabel("VG - final (mV)")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_xlim(280, 420)
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(True)
    figure.suptitle("Code 31 to 32, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=80)

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    time, (iout, vg, iref) = read_wrdata(run / "wake" / "ss_cold" / "wake.dat", 3)
    axes[0].plot([t * 1e9 for t in time], [i * 1e6 for i in iout])
    axes[1].plot([t * 1e9 for t in time], vg, label="VG")
    axes[1].plot([t * 1e9 for t in time], iref, label="IREF")
    axes[0].set_ylabel("IOUT (uA)")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(True)
    figure.suptitle("Wake-up at code 63, ss_cold, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=80)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dibble_ladder/spec")
    draw(run, Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img"))
