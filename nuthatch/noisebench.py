"""Command bench noise: capacitors and OTA1 simulated at the corner, then the noise sum.

Run by signoff once a corner as python3 -m nuthatch.noisebench. It reads the size of Cs1 from
$SIGNOFF_NETLIST and those of Cs2 and the second-stage DAC units from the sc2 schematic,
measures their capacitance at the corner with the kit's MIM model, runs benches/noise_ota1.sp
for OTA1's .noise, and prints each term and inband_uvrms. Any simulation or table that fails ends it with an error.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise
from .bench import environment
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


def ota_spectrum(header, netlist, folder):
    text = OTA_DECK.read_text().replace("@HEADER@", header).replace("@NETLIST@", netlist)
    log = ngspice(text, folder, "noise_ota1")
    point = noise.printed_values(log, ["outcm", "outdiff"])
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
