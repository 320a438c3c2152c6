"""Block runs at signoff's corner and sample, turned into the loop model's figures.

Each run is a deck of benches/ with the corner's header and the cells' netlist, run side by
side in its own folder. Figures are in units of full scale (0.8 V differential) unless named
otherwise. Any run that fails or prints less than it should ends the bench with an error.
"""

import math
from pathlib import Path

from . import heldloop, noise, noisebench
from .bench import inline, run_decks
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 0.8
MINUTES = 30

# OTA1's gain well past its working swing, so that the model sees where it clips
GAIN_SWINGS = [round(-0.6 + 0.1 * index, 3) for index in range(13)]
GAIN_SWINGS[6] = 0.001
# below this gain the output no longer follows, and the model clips u1 there
CLIP_DB = 30.0
# trim levels of the unit charge runs, in steps
UNIT_LEVELS = (-15.5, -0.5, 0.5, 15.5)
U1_OFFSET_RUN = 5


# every figure of the model's parameter file, besides OTA1's gain curve and unit 3's imbalance
FIGURES = ("a1", "a2", "load2", "units12", "even12", "unit3", "gain2", "tau1", "slew1", "settle_time", "swing1",
           "offset", "hysteresis", "noise_rms")


def deck(template, header, netlist, replace=(), until=None):
    """Deck text from a bench file with the corner's header and the cells' netlist.

    replace holds (old, new) pairs that must each occur exactly once. until cuts the control
    section after the first line holding that text and closes the deck there.
    """
    body = inline(ROOT / template, ROOT)
    if until is not None:
        ends = [index for index, line in enumerate(body) if until in line]
        if not ends:
            raise WaveError(f"{template} holds no line with {until!r}")
        body = body[: ends[0] + 1] + [".endc", ".end"]
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:], ""])
    for old, new in replace:
        if text.count(old) != 1:
            raise WaveError(f"{template} holds {old!r} {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def ota1_figures(log, swings=GAIN_SWINGS):
    """OTA1's gain curve (u1 in full scale, dB), clip level, time constant and slew rate."""
    figures = heldloop.ota1_figures(log, swings)

    # single-ended output level s is u1 = 2 s / 0.8
    curve = [(2 * level / FULL_SCALE, gain) for _, level, gain, _, _ in figures["points"]]
    middle = min(range(len(curve)), key=lambda index: abs(curve[index][0]))
    clip = curve[-1][0]
    for u1, gain in curve[middle:]:
        if gain < CLIP_DB:
            clip = u1
            break
    for u1, gain in reversed(curve[: middle + 1]):
        if gain < CLIP_DB:
            clip = min(clip, -u1)
            break
    return {
        "curve": curve,
        "swing1": clip,
        "tau1": 1 / (2 * math.pi * figures["crossover2_mhz"] * 1e6),
        "tail_a": figures["tail_ua"] * 1e-6,
    }


def unit_figures(log, levels=UNIT_LEVELS):
    """Second-stage DAC weights, unit 3's imbalance at each trim level, and a2, from unitcharge."""
    names = [f"{kind}_{run}" for run in range(U1_OFFSET_RUN + 1) for kind in ("plus", "minus", "u1")]
    values = noise.printed_values(log, names)
    plus = [values[f"plus_{run}"] for run in range(U1_OFFSET_RUN + 1)]
    minus = [values[f"minus_{run}"] for run in range(U1_OFFSET_RUN + 1)]
    reference = len(levels)

    # u2 steps by -(units12 v + even12) with unit 3 idle, v = +1 then -1
    units12 = -(plus[reference] - minus[reference]) / 2 / FULL_SCALE
    even12 = -(plus[reference] + minus[reference]) / 2 / FULL_SCALE
    if units12 <= 0:
        raise WaveError(f"units 1 and 2 step u2 the wrong way ({units12:.4f} of full scale)")
    signed, imbalance = [], {}
    for run, level in enumerate(levels):
        signed_charge = (plus[run] - minus[run]) / 2 - (plus[reference] - minus[reference]) / 2
        even_charge = (plus[run] + minus[run]) / 2 - (plus[reference] + minus[reference]) / 2
        if signed_charge >= 0:
            raise WaveError(f"unit 3 steps u2 the wrong way at trim level {level}")
        signed.append(-signed_charge / FULL_SCALE)
        imbalance[level] = even_charge / signed_charge

    # Cs2's transfer of the held u1 offset, both transfers of run 5 against run 4
    u1_moved = (values[f"u1_{U1_OFFSET_RUN}"] - values[f"u1_{reference}"]) / FULL_SCALE
    if abs(u1_moved) < 0.1:
        raise WaveError(f"the first integrator's outputs moved by {u1_moved:.4f} of full scale, too little to read a2")
    moved = (plus[U1_OFFSET_RUN] + minus[U1_OFFSET_RUN] - plus[reference] - minus[reference]) / 2 / FULL_SCALE
    return {
        "units12": units12,
        "even12": even12,
        "unit3": sum(signed) / len(signed),
        "imbalance": imbalance,
        "a2": moved / u1_moved,
    }


def imbalance_by_word(imbalance):
    """Unit 3's imbalance for each trim word, linear in the level on each side of zero."""
    from .trim import word_to_level
    low, middle_low, middle_high, high = (imbalance[level] for level in UNIT_LEVELS)
    table = []
    for word in range(32):
        level = word_to_level(word)
        if level < 0:
            table.append(middle_low + (low - middle_low) * (level + 0.5) / (-15.0))
        else:
            table.append(middle_high + (high - middle_high) * (level - 0.5) / 15.0)
    return table


def transfer_time(log):
    """The first stage's transfer in seconds: Cs1's bottom plate moves at p2d's rise and its top plate leaves the
    summing node at p2's fall."""
    values = noise.printed_values(log, ["p2d_rise_ns", "p2_fall_ns"])
    time = (values["p2_fall_ns"] - values["p2d_rise_ns"]) * 1e-9
    if not 0.5e-6 < time < 1e-6:
        raise WaveError(f"the clock generator gives a transfer of {time * 1e9:.1f} ns, not a part of the 1 us phase")
    return time


def summing_load(log, a2):
    """Everything at OTA2's summing node in phase 2 but Ci2, over Ci2, with the capacitance of the whole node."""
    values = noise.printed_values(log, ["sum_ff", "ci2_ff"])
    total, ci2 = values["sum_ff"], values["ci2_ff"]
    if ci2 <= 0 or total <= ci2 * (1 + a2):
        raise WaveError(f"the summing node reads {total:.1f} fF with Ci2 {ci2:.1f} fF, less than Ci2 and Cs2")
    return (total - ci2) / ci2


def unit3_weight_pct(figures):
    """How far unit 3's signed weight is from the debt a1 a2 that the first integrator holds, in %."""
    return 100 * abs(figures["unit3"] / (figures["a1"] * figures["a2"]) - 1)


def comparator_figures(log):
    values = noise.printed_values(log, ["offset_mv", "hysteresis_mv"])
    return {"offset": values["offset_mv"] * 1e-3 / FULL_SCALE, "hysteresis": values["hysteresis_mv"] * 1e-3 / FULL_SCALE}


def ota2_figures(log):
    return {"gain2": 10 ** (noise.printed_values(log, ["gain_db"])["gain_db"] / 20)}


OTA2_LOOP_COPY = """xsc2 u1p u1n vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db bit bitb en3 sgn3
+ trim4 trim3 trim2 trim1 trim0 rst netp netn outp outn vdd 0 sc2
xota2 gatep gaten outp outn vcm ibias2 p1 p1b p2 p2b vdd 0 ota2
xcompare outp outn strobe decision decisionb vdd 0 comparator
xcdecision decision 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcdecisionb decisionb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
"""


def block_decks(header, netlist):
    swings = " ".join(f"{swing:g}" for swing in GAIN_SWINGS)
    # OTA1's time constant comes from its phase-2 window, and OTA2 needs its gain alone. The
    # margins are the ota1 and ota2 benches' own rows.
    return {
        "ota1": deck("benches/ota1.sp", header, netlist, replace=[
            ("set swings = ( -0.41 -0.328 -0.246 -0.164 -0.082 0.001 0.082 0.164 0.246 0.328 0.41 )", f"set swings = ( {swings} )"),
        ]),
        # the gain copy alone, without the loop copy, its second integrator and comparator
        "ota2": deck("benches/ota2.sp", header, netlist, until='echo "gain_min_db', replace=[
            ("while $index le 4", "while $index le 0"),
            (OTA2_LOOP_COPY, ""),
            ("lcmchold cmchold xota2.cmc 1G\n", ""),
        ]),
        # Six bisection steps resolve 0.6 mV, under 1e-3 of full scale at u2, where the loop's
        # second-order shaping takes such an error out of the band.
        "comparator": deck("benches/comparator.sp", header, netlist, until='echo "offset_abs_mv',
                           replace=[("while $step < 8", "while $step < 6")]),
        "unitcharge": deck("benches/unitcharge.sp", header, netlist),
        # 2 ns steps move the transfer's length by about 1 ns
        "clockgen": deck("benches/clockgen.sp", header, netlist, replace=[("tran 0.05n 6.2u 0 0.1n", "tran 2n 6.2u 0 2n")]),
        "sumload": deck("benches/sumload.sp", header, netlist),
    }


def model_figures(header, netlist, folder, celsius):
    """Every figure of the loop model at this corner and sample, from its own block runs."""
    folder = Path(folder)
    # one deck at a time: signoff counts a command bench as one core, and runs eight at once
    logs = run_decks(block_decks(header, netlist), folder, MINUTES, side_by_side=False)
    ota1 = ota1_figures(logs["ota1"])
    units = unit_figures(logs["unitcharge"])

    # Ci1 and Cs1, and the Miller capacitor for the slew rate, measured at the corner
    text = Path(netlist).read_text()
    sampling = noise.mim_sizes(text, "sc1", "xcs")
    integrating = noise.mim_sizes(text, "sc1", "xci")
    miller = noise.mim_sizes(text, "ota1", "xcc")
    sizes = sorted(set(sampling + integrating + miller))
    measured = dict(zip(sizes, noisebench.capacitances(sizes, header, folder)))
    total = lambda group: sum(measured[size] for size in group)
    a1 = total(sampling) / total(integrating)
    # slewing steers the whole tail into one Miller capacitor, so u1 moves at I / Cc
    slew1 = ota1["tail_a"] / (total(miller) / len(miller)) / FULL_SCALE

    side, terms = noisebench.estimate(header, netlist, folder, celsius)
    inband = math.sqrt(sum(terms.values()))
    figures = {
        "a1": a1,
        "a2": units["a2"],
        "load2": summing_load(logs["sumload"], units["a2"]),
        "units12": units["units12"],
        "even12": units["even12"],
        "unit3": units["unit3"],
        "gain2": ota2_figures(logs["ota2"])["gain2"],
        "tau1": ota1["tau1"],
        "slew1": slew1,
        "settle_time": transfer_time(logs["clockgen"]),
        "swing1": ota1["swing1"],
        **comparator_figures(logs["comparator"]),
        # the in-band sum as white noise at the input, over the whole Nyquist band
        "noise_rms": inband / FULL_SCALE / math.sqrt(noise.band_share()),
    }
    return {
        "figures": figures,
        "curve": ota1["curve"],
        "imbalance": imbalance_by_word(units["imbalance"]),
        "inband_uvrms": inband * 1e6,
        "imbalance_levels": units["imbalance"],
    }


def write_params(path, block, extra_imbalance=0.0):
    """The model's parameter file, one 'name value' pair a line, with every figure the model needs."""
    figures = block["figures"]
    missing = [name for name in FIGURES if name not in figures]
    unknown = [name for name in figures if name not in FIGURES]
    if missing or unknown:
        raise WaveError(f"model figures missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    if len(block["curve"]) < 2:
        raise WaveError(f"OTA1's gain curve has {len(block['curve'])} points, not two or more")
    if len(block["imbalance"]) != 32:
        raise WaveError(f"unit 3's imbalance is given for {len(block['imbalance'])} trim words, not 32")
    lines = [f"{name} {figures[name]:.12e}" for name in FIGURES]
    for u1, gain in block["curve"]:
        lines.append(f"gain1_u1 {u1:.12e}")
        lines.append(f"gain1_db {gain:.12e}")
    for word, value in enumerate(block["imbalance"]):
        lines.append(f"imbalance_{word} {value + extra_imbalance:.12e}")
    for line in lines:
        value = float(line.split()[1])
        if not math.isfinite(value):
            raise WaveError(f"model figure {line.split()[0]} is not a number")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
