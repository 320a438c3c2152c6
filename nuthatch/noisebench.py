"""Command bench noise: capacitors and OTA1 simulated at the corner, then the noise sum.

Run by signoff once a corner as python3 -m nuthatch.noisebench. It reads the size of Cs1 from
$SIGNOFF_NETLIST and those of Cs2 and the second-stage DAC units from the sc2 schematic,
measures their capacitance at the corner with the kit's MIM model, runs benches/noise_ota1.sp
for OTA1's .noise in phase 2 held after the clocked run (see that deck), and prints each term
and inband_uvrms. Any simulation or table that fails ends it with an error.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise
from .bench import environment, inline
from .bench import main as bench_main
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
OTA_DECK = ROOT / "benches" / "noise_ota1.sp"
SC2 = ROOT / "circuits" / "sc2.spice"
VCM = 0.9


def ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "\nError" in log or "error:" in log.lower():
        raise WaveError(f"ngspice failed on {deck.name}; see {name}.log")
    return log


def capacitances(sizes, header, folder):
    """Capacitance of each (w, l) MIM capacitor at the corner, from an AC current at 1 MHz."""
    lines = ["capacitors of the noise sum", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
        lines.append(f"v{index} n{index} 0 dc 0 ac 1")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines.append(f"let c{index} = abs(imag(i(v{index}))) / (2 * pi * 1e6)")
        lines.append(f"print c{index}")
    lines += [".endc", ".end", ""]
    log = ngspice("\n".join(lines), folder, "capacitors")
    values = noise.printed_values(log, [f"c{index}" for index in range(len(sizes))])
    return [values[f"c{index}"] for index in range(len(sizes))]


CLOCKED_MARK = "*** clocked run"
HELD_MARK = "*** held run"
# The noise that phase 2 leaves in Cs1's charge is the one across Cs1, which OTA1 reaches
# through the top plates (the summing nodes behind the phase 2 switches), while the DAC's
# switches hold the bottom plates. The summary point makes ngspice keep each device's share,
# so that OTA1's own can be told from the switches', which the kT/C terms already count.
NOISE_LINES = """noise v(xsc1.topp, xsc1.topn) vnoise dec 20 1 10g 1
setplot noise1
set filetype = binary
write ota1_noise.raw"""
OWN_GENERATOR = re.compile(r"^onoise[._][a-z]+\.xota1\.")
# The held output common mode falls by about this much per volt of the control node's start on
# the way to the clocked level, and far more steeply across the last few millivolts of start.
TYPICAL_SLOPE = -0.45
# the held output common mode must come back within this of the clocked one
CM_MATCH = 2e-3
SEARCH_STEPS = 14
LARGEST_SHIFT = 1.5


def start_shift(miss, steps=SEARCH_STEPS, largest=LARGEST_SHIFT, tolerance=CM_MATCH):
    """Shift of the control node's start at which miss(shift, step) crosses zero.

    miss falls with the shift. A bracket is found by steps of the typical slope, then closed by
    regula falsi with the Illinois halving, which also copes with the latched state beyond the
    bracket's far end (a large negative miss).
    """
    low, low_miss = 0.0, miss(0.0, 0)
    if abs(low_miss) <= tolerance:
        return 0.0
    step = 1
    high = low - low_miss / TYPICAL_SLOPE
    high_miss = miss(high, step)
    while high_miss * low_miss > 0:
        if abs(high_miss) <= tolerance:
            return high
        step += 1
        if step >= steps or abs(high) > largest:
            raise WaveError(f"no start of the control node up to {high:+.3f} V brings the held common mode back")
        low, low_miss = high, high_miss
        high = high - high_miss / TYPICAL_SLOPE
        high_miss = miss(high, step)
    if abs(high_miss) <= tolerance:
        return high
    while step < steps:
        step += 1
        shift = high - high_miss * (high - low) / (high_miss - low_miss)
        found = miss(shift, step)
        if abs(found) <= tolerance:
            return shift
        if found * high_miss < 0:
            low, low_miss = high, high_miss
        else:
            low_miss /= 2
        high, high_miss = shift, found
    raise WaveError(f"the held common mode did not come within {1e3 * tolerance:g} mV of the clocked one in {steps} runs")


def deck_parts(header, netlist):
    """The noise deck's circuit, with header and cells, and its clocked and held control blocks."""
    lines = inline(OTA_DECK, ROOT)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])
    if text.count(CLOCKED_MARK) != 1 or text.count(HELD_MARK) != 1:
        raise WaveError(f"{OTA_DECK.name} needs one '{CLOCKED_MARK}' and one '{HELD_MARK}' line")
    circuit, rest = text.split(CLOCKED_MARK)
    clocked, held = rest.split(HELD_MARK)
    if "@NOISE@" not in held:
        raise WaveError(f"the held run of {OTA_DECK.name} has no @NOISE@ line")
    return circuit, clocked, held


def raw_levels(path):
    """{node: level} at the last point of an ascii rawfile, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path.name}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise WaveError(f"{path.name} is not an ascii rawfile") from None
    variables = [line.split() for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise WaveError(f"{path.name} holds {len(numbers)} numbers, not {points} points of {count}")
    last = numbers[-count:]
    levels = {}
    for fields, value in zip(variables, last):
        if len(fields) < 3:
            raise WaveError(f"{path.name} has a garbled variable line")
        name, kind = fields[1], fields[2]
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        levels[name] = float(value)
    if not levels:
        raise WaveError(f"{path.name} holds no node voltage")
    return levels


def binary_raw(path):
    """{vector: values} of a binary rawfile of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path.name}: no such rawfile")
    data = path.read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise WaveError(f"{path.name} is not a binary rawfile")
    header = data[:at].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:"))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise WaveError(f"{path.name} has a garbled header") from None
    if "complex" in flags:
        raise WaveError(f"{path.name} holds a complex plot")
    names = [line.split()[1] for line in header[start:start + count] if len(line.split()) >= 3]
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if points < 2 or len(names) != count or values.size != count * points:
        raise WaveError(f"{path.name} holds {values.size} numbers, not {points} points of {count}")
    return dict(zip(names, values.reshape(points, count).T))


def own_density(vectors):
    """OTA1's own output noise density: the root sum of squares of its devices' totals.

    Each device's total comes with its generators' shares, named as the total with a suffix,
    so a total is a name that extends no other name.
    """
    names = [name for name in vectors if OWN_GENERATOR.match(name)]
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]
    if not totals:
        raise WaveError("the noise run kept no share of any OTA1 device")
    return np.sqrt(sum(np.asarray(vectors[name]) ** 2 for name in totals))


def initial_conditions(levels):
    return "\n".join(f".ic v({name})={value:.10g}" for name, value in sorted(levels.items()))


def held_run(circuit, held, levels, folder, name, noise_run=False):
    text = circuit + initial_conditions(levels) + "\n" + held.replace("@NOISE@", NOISE_LINES if noise_run else "")
    log = ngspice(text, folder, name)
    return log, noise.printed_values(log, ["outcm", "outdiff"])


# The held point must be OTA1 in its linear range, not latched or railed, whose outputs sit
# hundreds of millivolts from vcm. The difference is what nine clocked cycles integrated: the
# input is at vcm and the DAC alternates, so it is OTA1's offset and the switches' charge summed
# over the cycles. One tt mismatch sample reached 10.1 mV. In the modulator u1 swings 0.6 V
# differential, over which OTA1's noise barely moves, so 0.1 V still marks a normal point.
CM_WINDOW = 0.05
DIFF_WINDOW = 0.1


def check_point(point):
    """Fail unless the held point's output common mode and difference are those of a working OTA1."""
    if abs(point["outcm"] - VCM) > CM_WINDOW or abs(point["outdiff"]) > DIFF_WINDOW:
        raise WaveError(f"OTA1 operating point is off: common mode {point['outcm']:.4f} V, difference {point['outdiff']:.4f} V")


def ota_spectrum(header, netlist, folder):
    circuit, clocked, held = deck_parts(header, netlist)

    # clocked run, every node's level with the clock stopped in phase 1
    log = ngspice(circuit + clocked, folder, "noise_clocked")
    target = noise.printed_values(log, ["clocked_outcm"])["clocked_outcm"]
    levels = raw_levels(folder / "state.raw")
    if "xota1.ctrl" not in levels:
        raise WaveError("the clocked run wrote no level of OTA1's control node")

    # held runs: the control node's start that gives the clocked output common mode back
    def miss(shift, name, noise_run=False):
        _, point = held_run(circuit, held, dict(levels, **{"xota1.ctrl": levels["xota1.ctrl"] + shift}),
                            folder, name, noise_run)
        return point["outcm"] - target, point

    shift = start_shift(lambda shift, step: miss(shift, f"noise_held_{step}")[0])
    found, point = miss(shift, "noise_ota1", noise_run=True)
    if abs(found) > CM_MATCH:
        raise WaveError(f"the held output common mode is {point['outcm']:.4f} V against {target:.4f} V clocked")
    check_point(point)
    return own_spectrum(binary_raw(folder / "ota1_noise.raw"))


def own_spectrum(vectors):
    """Frequency and OTA1's own noise density, referred at its input and at the summing nodes."""
    try:
        frequency, total_input, total_output = (np.asarray(vectors[name]) for name in
                                                ("frequency", "inoise_spectrum", "onoise_spectrum"))
    except KeyError as missing:
        raise WaveError(f"the noise run wrote no {missing.args[0]}") from None
    if np.any(total_input <= 0) or np.any(total_output <= 0):
        raise WaveError("the noise run gave a density that is not positive")
    output = own_density(vectors)
    if np.any(output > total_output * (1 + 1e-6)):
        raise WaveError("OTA1's share of the noise exceeds the whole")
    return frequency, output * total_input / total_output, output


def estimate(header, netlist_path, folder, celsius):
    """Capacitances of each side and the four noise terms (V^2 in band) at the corner."""
    netlist = Path(netlist_path).read_text()

    # sc2 is drawn, and its extracted netlist numbers the capacitors, so its sizes come from
    # the schematic, which is what the noise row is estimated on.
    schematic = SC2.read_text()
    groups = {
        "cs1": noise.mim_sizes(netlist, "sc1", "xcs"),
        "cs2": noise.mim_sizes(schematic, "sc2", "xcs"),
        "cdac": noise.mim_sizes(schematic, "sc2", "xcd"),
    }
    sizes = sorted(set(size for group in groups.values() for size in group))
    measured = dict(zip(sizes, capacitances(sizes, header, folder)))
    # instances of both sides are listed, so a side holds half of each group
    side = dict((name, sum(measured[size] for size in group) / 2) for name, group in groups.items())

    frequency, input_density, output_density = ota_spectrum(header, netlist_path, folder)
    terms = {
        "ktc1": noise.ktc_first(celsius, side["cs1"]),
        "ktc2": noise.ktc_second(celsius, side["cs2"], side["cdac"]),
        "ota1_inband": noise.ota_inband(frequency, input_density),
        "ota1_sampled": noise.ota_sampled_white(frequency, output_density),
    }
    return side, terms


def main():
    def body():
        celsius = float(environment("SIGNOFF_TEMP"))
        side, terms = estimate(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                               Path(environment("SIGNOFF_DIR")), celsius)
        print(f"cs1_pf = {side['cs1'] * 1e12:.4f}")
        print(f"cs2_pf = {side['cs2'] * 1e12:.4f}")
        print(f"cdac2_pf = {side['cdac'] * 1e12:.4f}")
        for name, power in terms.items():
            print(f"{name}_uvrms = {noise.uvrms(power):.3f}")
        print(f"inband_uvrms = {noise.total_uvrms(*terms.values()):.3f}")
    return bench_main(body)


if __name__ == "__main__":
    sys.exit(main())
