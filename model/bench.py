# ======================================================================
# bench.py  model parameters and transistor sweep at one corner
# ======================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "model"

from model import transfer  # noqa: E402
from model.records import RecordError, read_table  # noqa: E402

# ---- timing of the tester-like decks (ns) ------------------------------------------
SLOT       = 400
READ       = 50
EDGE       = 1
ONE_HOT    = [0, 1, 2, 4, 8, 16, 32, 63]
ONE_COLD   = [62, 61, 59, 55, 47, 31]
LOAD_OHM   = 100
VOUT_STEP  = 0.1
STANDBY    = 700
AFTER_WAKE = 1400
LANDED_LSB = 0.01
JOIN_LOW   = 0.9

# ---- wake-up fit ---------------------------------------------------------------------
# The tail is fitted from the last time IOUT is 4 LSB away down to 0.1 LSB, where the slow
# pole alone is left. The loops' first swing after PD falls is not exponential.
FIT_FROM_LSB = 4.0
FIT_TO_LSB   = 0.1
WAKE_BAND    = 1.0

# A singular matrix during gmin or source stepping is only a warning, because ngspice then
# falls back to the transient operating point. The fallback is counted, not failed.
ERROR_LINE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE | re.MULTILINE)
FALLBACK   = "Transient op started"


class SimulationError(Exception):
    pass


# ---- decks ---------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def code_schedule(codes, start=0):
    """Bit waveforms for a code held SLOT ns each, with EDGE ns edges."""
    waves = []
    for bit in range(transfer.BITS):
        level = (codes[0] >> bit) & 1
        points = [(0, f"{{{level}*dvdd}}")]
        for slot, code in enumerate(codes[1:], start=1):
            new = (code >> bit) & 1
            if new != level:
                t = start + slot * SLOT
                points += [(t, f"{{{level}*dvdd}}"), (t + EDGE, f"{{{new}*dvdd}}")]
                level = new
        waves.append(pwl(points))
    return waves


def netlist(title, bits, pd, vout, root):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    lines = [
        f"model bench: {title}",
        f".include {header}",
        f".include {cells}",
        f".include {root}/ip/dibble_core.spice",
        f".include {root}/benches/fixture.spice",
        "VDD    VDD    0 {vdd}",
        "VDVDD  DVDD   0 {dvdd}",
        "XREF   IREF   0 reference",
        f".include {root}/benches/start.spice",
    ]
    lines += [f"VD{bit}    D{bit}S    0 {wave}" for bit, wave in enumerate(bits)]
    lines += [
        f"VPD    PDS    0 {pd}",
        "VTEST  TESTS  0 0",
    ]
    lines += [f"RD{bit}  D{bit}S   D{bit}     1k" for bit in range(transfer.BITS)]
    lines += [
        "RPD  PDS   PD     1k",
        "RTST TESTS TEST   1k",
        "XDUT  VDD 0 DVDD IREF D0 D1 D2 D3 D4 D5 PD TEST IOUT ATEST core_as_top",
        f"VOUT  OUTS 0 {vout}",
        f"ROUT  OUTS IOUT {LOAD_OHM} noisy=0",
        "XALOAD ATEST ALOADS 0 mirror_load",
        "VALOAD ALOADS 0 {vdd}",
    ]
    return lines


def transient_deck(title, codes, pd, vout, stop, step_max, record, root, options=None):
    lines = netlist(title, code_schedule(codes), pd, vout, root)
    if options:
        lines.append(f".options {options}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(vout) v(xdut.xcore.xgb.join) v(vdd)",
        f"tran 1n {stop}n 0 {step_max}n",
        "linearize i(vout) v(xdut.xcore.xgb.join) v(vdd)",
        "let iout = -i(vout)",
        "let join = v(xdut.xcore.xgb.join)/v(vdd)",
        f"wrdata {record} iout join",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(record, root):
    zero = [pwl([(0, 0)])] * transfer.BITS
    lines = netlist("noise at code 0", zero, "0", "DC {vdd/2} AC 1", root)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(iout) vout dec 20 1k 100meg",
        "setplot noise1",
        f"let density = onoise_spectrum/{LOAD_OHM}",
        f"wrdata {record} density",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- running ngspice ---------------------------------------------------------------------
def simulate(name, deck, folder):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    found = ERROR_LINE.search(text)
    if found:
        raise SimulationError(f"{name}: '{found.group(0).strip()}' in {log}")
    return FALLBACK in text


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


# ---- reading a staircase ---------------------------------------------------------------
def slot_currents(table, count, start=0):
    """Mean over the last READ ns of each slot, with the landing and latch checks."""
    times = np.round(table["time"] * 1e9).astype(int)
    iout = table["iout"]
    currents = np.zeros(count)
    early = np.zeros(count)
    for slot in range(count):
        end = start + (slot + 1) * SLOT
        late = (times > end - READ) & (times <= end)
        before = (times > end - 2 * READ) & (times <= end - READ)
        if late.sum() < READ or before.sum() < READ:
            raise RecordError(f"slot {slot} ending at {end} ns is not in the record")
        currents[slot] = iout[late].mean()
        early[slot] = iout[before].mean()

    drift = np.max(np.abs(currents - early)) / transfer.LSB
    if drift > LANDED_LSB:
        raise SimulationError(f"a code still moves by {drift:.3g} LSB at the end of its slot")
    join = table["join"][times <= start + count * SLOT]
    if np.min(join) < JOIN_LOW:
        raise SimulationError(f"join latch fell to {np.min(join):.3g} of VDD")
    return currents


# ---- model parameters ----------------------------------------------------------------------
def parameters(table):
    slots = slot_currents(table, len(ONE_HOT) + len(ONE_COLD) + 1)
    offset = slots[0]
    weights = slots[1:7] - offset
    full = slots[7]
    cold = transfer.one_cold(slots[8:14], full)
    stepped = slots[14]

    times = table["time"] * 1e9
    fall = (len(ONE_HOT) + len(ONE_COLD) + 1) * SLOT + 100 + STANDBY
    end = fall + AFTER_WAKE
    tail = (times > end - 100) & (times <= end)
    final = table["iout"][tail].mean()
    after = times >= fall
    error = table["iout"][after] - final
    t = times[after] - fall

    lsb = transfer.LSB
    outside = np.nonzero(np.abs(error) > FIT_FROM_LSB * lsb)[0]
    first = outside[-1] + 1 if len(outside) else 0
    inside = np.nonzero(np.abs(error[first:]) < FIT_TO_LSB * lsb)[0]
    last = first + (inside[0] if len(inside) else len(error) - first)
    amplitude, tau = transfer.fit_settling(t[first:last], error[first:last])
    delay = tau * np.log(amplitude / final)
    settled = np.nonzero(np.abs(error) > WAKE_BAND * lsb)[0]

    return {
        "offset": offset,
        "weights": weights,
        "full": full,
        "cold": cold,
        "rout": VOUT_STEP / (stepped - full) if stepped != full else np.inf,
        "final": final,
        "tau": tau,
        "delay": delay,
        "wake": transfer.wake_time(tau, delay, final, WAKE_BAND * lsb),
        "wake_sim": t[settled[-1]] if len(settled) else 0.0,
    }


def transfers(folder):
    """Parameters, the model's 64-code transfer and the transistor staircase of one run."""
    found = parameters(read_table(folder / "parameters.dat", ["time", "iout", "join"]))
    measured = slot_currents(read_table(folder / "staircase.dat", ["time", "iout", "join"]),
                             transfer.CODES)
    predicted = transfer.transfer(found["weights"], found["offset"], found["cold"])
    return found, predicted, measured


def report(folder):
    found, predicted, measured = transfers(folder)
    density = read_table(folder / "noise.dat", ["frequency", "density"])

    # model against transistors
    dnl_model, inl_model = transfer.linearity(predicted)
    dnl_sim, inl_sim = transfer.linearity(measured)
    dnl_worst, dnl_code = transfer.worst(dnl_model[1:])
    inl_worst, inl_code = transfer.worst(inl_model)
    sim_worst, sim_code = transfer.worst(dnl_sim[1:])
    noise = transfer.integrated_noise(density["frequency"], density["density"])

    lsb = transfer.LSB
    figures = [
        ("dnl_agreement_lsb",  abs(dnl_worst - sim_worst)),
        ("dnl_code_error_lsb", np.max(np.abs(dnl_model - dnl_sim))),
        ("dnl_lsb",            dnl_worst),
        ("dnl_code",           dnl_code + 1),
        ("inl_lsb",            inl_worst),
        ("inl_code",           inl_code),
        ("dnl_sim_lsb",        sim_worst),
        ("dnl_sim_code",       sim_code + 1),
        ("inl_sim_lsb",        transfer.worst(inl_sim)[0]),
        ("superposition_lsb",  (found["offset"] + np.sum(found["weights"]) - found["full"]) / lsb),
        ("rout_mohm",          found["rout"] / 1e6),
        ("wake_tau_ns",        found["tau"]),
        ("wake_delay_ns",      found["delay"]),
        ("wake_ns",            found["wake"]),
        ("wake_sim_ns",        found["wake_sim"]),
        ("noise_lsb",          noise / lsb),
        ("noise_na",           noise * 1e9),
    ]
    figures += [(f"weight{bit}_lsb", weight / lsb) for bit, weight in enumerate(found["weights"])]
    return figures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"model bench: {name} is not set", file=sys.stderr)
            return 2
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # model parameters: one-hot codes, output step and wake
    hold = (len(ONE_HOT) + len(ONE_COLD)) * SLOT
    wake_from = hold + SLOT + 100
    fall = wake_from + STANDBY
    stop = fall + AFTER_WAKE
    codes = ONE_HOT + ONE_COLD + [63]
    vout = pwl([(0, "{vdd/2}"), (hold, "{vdd/2}"), (hold + EDGE, f"{{vdd/2 + {VOUT_STEP}}}"),
                (hold + SLOT, f"{{vdd/2 + {VOUT_STEP}}}"), (hold + SLOT + EDGE, "{vdd/2}")])
    pd = pwl([(0, 0), (wake_from, 0), (wake_from + EDGE, "{dvdd}"),
              (fall, "{dvdd}"), (fall + EDGE, 0)])

    # transistor staircase over all 64 codes, the linearity bench's tester sequence
    staircase = list(range(transfer.CODES))
    steady = pwl([(0, "{vdd/2}")])

    try:
        fallbacks = simulate("parameters", transient_deck(
            "one-hot and one-cold codes, output step and wake", codes, pd, vout, stop, 2,
            "parameters.dat", root), folder)
        fallbacks += simulate("noise", noise_deck("noise.dat", root), folder)
        # read after each code has landed, with the linearity bench's truncation-error
        # tolerance (doc/failures.rst, entry 25, attempt 8)
        fallbacks += simulate("staircase", transient_deck(
            "all 64 codes stepped in time", staircase, pwl([(0, 0)]), steady,
            transfer.CODES * SLOT, 20, "staircase.dat", root, options="trtol=20"), folder)
        figures = report(folder)
    except (SimulationError, RecordError, ValueError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    figures.append(("op_fallbacks", fallbacks))
    figures.append(("cpu_s", child_seconds()))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
