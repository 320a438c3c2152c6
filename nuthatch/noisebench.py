"""Command bench noise: capacitors and OTA1 simulated at the corner, then the noise sum.

Run by signoff once a corner as python3 -m nuthatch.noisebench. It reads the size of Cs1 from
$SIGNOFF_NETLIST and those of Cs2 and the second-stage DAC units from the sc2 schematic,
measures their capacitance at the corner with the kit's MIM model, runs benches/noise_ota1.sp
for OTA1's .noise in phase 2 held after the clocked run (see that deck), and prints each term
and inband_uvrms. Any simulation or table that fails ends it with an error.
"""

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
# The noise that phase 2 leaves in Cs1's charge is the summing nodes' (the virtual ground's),
# not the outputs', which in this held phase carry it times 1/beta.
NOISE_LINES = """noise v(sump, sumn) vnoise dec 20 1 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.txt inoise_spectrum onoise_spectrum"""
# the control node's start is moved by this much to find how the held common mode follows it
PROBE_SHIFT = 0.05
# the held output common mode must come back within this of the clocked one
CM_MATCH = 2e-3
CORRECTIONS = 3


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


def initial_conditions(levels):
    return "\n".join(f".ic v({name})={value:.10g}" for name, value in sorted(levels.items()))


def held_run(circuit, held, levels, folder, name, noise_run=False):
    text = circuit + initial_conditions(levels) + "\n" + held.replace("@NOISE@", NOISE_LINES if noise_run else "")
    log = ngspice(text, folder, name)
    return log, noise.printed_values(log, ["outcm", "outdiff"])


def ota_spectrum(header, netlist, folder):
    circuit, clocked, held = deck_parts(header, netlist)

    # clocked run, every node's level with the clock stopped in phase 1
    log = ngspice(circuit + clocked, folder, "noise_clocked")
    target = noise.printed_values(log, ["clocked_outcm"])["clocked_outcm"]
    levels = raw_levels(folder / "state.raw")
    if "xota1.ctrl" not in levels:
        raise WaveError("the clocked run wrote no level of OTA1's control node")

    # held runs: the control node's start that gives the clocked output common mode back,
    # by secant steps from the clocked level and a probe above it
    starts = [levels["xota1.ctrl"], levels["xota1.ctrl"] + PROBE_SHIFT]
    reached = []
    for index, start in enumerate(starts):
        _, point = held_run(circuit, held, dict(levels, **{"xota1.ctrl": start}), folder, f"noise_held_{index}")
        reached.append(point["outcm"])
    for _ in range(CORRECTIONS):
        slope = (reached[-1] - reached[-2]) / (starts[-1] - starts[-2])
        if not slope < -0.2:
            raise WaveError(f"the held common mode moves {slope:.3f} V per volt of the control node's start, not against it")
        starts.append(starts[-1] + (target - reached[-1]) / slope)
        _, point = held_run(circuit, held, dict(levels, **{"xota1.ctrl": starts[-1]}), folder, "noise_ota1", noise_run=True)
        reached.append(point["outcm"])
        if abs(point["outcm"] - target) <= CM_MATCH:
            break
    else:
        raise WaveError(f"the held output common mode is {point['outcm']:.4f} V against {target:.4f} V clocked")
    if abs(point["outcm"] - VCM) > 0.05 or abs(point["outdiff"]) > 0.01:
        raise WaveError(f"OTA1 operating point is off: common mode {point['outcm']:.4f} V, difference {point['outdiff']:.4f} V")
    path = folder / "ota1_noise.txt"
    if not path.is_file():
        raise WaveError("the OTA1 noise deck wrote no ota1_noise.txt")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 3:
        raise WaveError("ota1_noise.txt needs three columns: frequency, input and output noise")
    return table[:, 0], table[:, 1], table[:, 2]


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
