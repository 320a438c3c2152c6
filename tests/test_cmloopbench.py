import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nuthatch import cmloopbench, heldloop
from nuthatch.waves import WaveError

CASES = Path(__file__).parent / "cases"

SCHEMATIC = """* two cells
.subckt ota1 sump sumn outp outn vcm ibias ibias2 p1 p1b p2 p2b vdd vss
xmcm1 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcm2 pcm ctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2bp rbp ctrl p2 p2b vdd vss ota1_switch
xcsp outp ctrl sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xm3 o1n pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
.ends ota1
.subckt ota2 sump sumn outp outn vcm ibias2 p1 p1b p2 p2b vdd vss
X15 botp cmc vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X6 outp cmc sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X52 sbp p1 cmc vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw21 cmc outp 4.19043e-15
.ends
"""


def test_probe_takes_only_the_gates_of_the_control_node():
    text, moved = cmloopbench.probed(SCHEMATIC, "ota1", "ctrl")
    assert moved == 2
    lines = text.splitlines()
    assert "xmcm1 pcm ctrl_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58" in lines
    assert "xs2bp rbp ctrl p2 p2b vdd vss ota1_switch" in lines
    assert "xcsp outp ctrl sky130_fd_pr__cap_mim_m3_1 w=7 l=7" in lines
    # the probe sits inside ota1, ahead of its .ends, and ota2 is untouched
    ends = lines.index(".ends ota1")
    assert lines[ends - 2] == "vprobe ctrl_inj ctrl_gate 0"
    assert lines[ends - 3].startswith("vprobe_step ctrl_inj ctrl pwl(")
    assert lines[ends - 1].startswith("iprobe 0 ctrl_inj pwl(")
    assert "X15 botp cmc vss vss" in text


def test_probe_in_an_extracted_cell():
    text, moved = cmloopbench.probed(SCHEMATIC, "ota2", "cmc")
    assert moved == 1
    assert "X15 botp cmc_gate vss vss sky130_fd_pr__nfet_01v8" in text
    # the switch has cmc on its source, not its gate
    assert "X52 sbp p1 cmc vss" in text


def test_probe_fails_on_a_missing_cell_or_gate():
    with pytest.raises(WaveError):
        cmloopbench.probed(SCHEMATIC, "ota3", "ctrl")
    with pytest.raises(WaveError):
        cmloopbench.probed(SCHEMATIC, "ota1", "cmc")
    with pytest.raises(WaveError):
        cmloopbench.probed(SCHEMATIC.replace(".ends ota1", "* no end"), "ota1", "ctrl")


def test_injections_step_at_each_held_phase():
    series = re.findall(r"(\S+) (\S+)", cmloopbench.series_wave()[4:-1])
    levels = [float(level) for _, level in series]
    assert levels[-1] == 0 and max(levels) == pytest.approx(cmloopbench.STEP_V)
    assert sum(1 for before, after in zip(levels, levels[1:]) if before != after) == len(cmloopbench.STEPS)
    shunt = re.findall(r"(\S+) (\S+)", cmloopbench.shunt_wave()[4:-1])
    starts = [float(time) for time, level in shunt if float(level) > 0][::2]
    assert starts == pytest.approx([step + cmloopbench.PULSE_DELAY + 1e-9 for step in cmloopbench.STEPS])


@pytest.fixture(scope="module")
def twopole_log(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the held-loop test")
    folder = tmp_path_factory.mktemp("twopole")
    run = subprocess.run(["ngspice", "-b", str(CASES / "twopole.sp")], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def cmloop_log(twopole_log, windows=("phase1", "phase2", "reset1", "reset2")):
    """The two-pole run read as both OTAs' probes in every held configuration."""
    columns = heldloop.table(twopole_log, list(heldloop.DIFFERENTIAL))
    kinds = ("fb", "fw", "ifb", "ifw")
    names = ["held_time"] + [f"{ota}_{kind}" for ota in cmloopbench.PROBES for kind in kinds]
    lines = [f"held window {name} 1e-6 5e-6 9e-6" for name in windows]
    lines += ["clocked ota1 0.8990 0.8992", "clocked ota2 0.9100 0.9101", "held table", "Index time " + " ".join(names)]
    for row, time in enumerate(columns["held_time"]):
        values = [time] + [columns[f"held_{kind}"][row] for _ in cmloopbench.PROBES for kind in kinds]
        lines.append("\t".join([str(row), "0"] + [f"{value:.10e}" for value in values]))
    return "\n".join(lines + ["held table end", ""])


def test_margins_of_both_loops(twopole_log):
    expected = heldloop.held_margins(twopole_log)["still"][1]
    found = cmloopbench.figures(cmloop_log(twopole_log))
    for ota in cmloopbench.PROBES:
        assert found[ota]["cm_pm_deg"] == pytest.approx(expected, abs=1e-9)
        assert found[ota]["cm_pmr_deg"] == pytest.approx(expected, abs=1e-9)


def test_missing_phase_or_unsettled_state_fails(twopole_log):
    with pytest.raises(WaveError):
        cmloopbench.figures(cmloop_log(twopole_log, windows=("phase1", "phase2", "reset1")))
    with pytest.raises(WaveError):
        cmloopbench.figures(cmloop_log(twopole_log).replace("clocked ota2 0.9100 0.9101", "clocked ota2 0.880 0.890"))


def test_decks_hold_their_phases_where_the_injections_are():
    # benches/held.inc sets the held configurations; both decks name the same windows
    root = Path(__file__).parent.parent
    for deck in ("benches/ota1.sp", "benches/cmloop.sp"):
        found = heldloop.windows((root / deck).read_text().replace('echo "', "").replace('"', ""))
        steps = [found[name][0] for name in ("phase1", "phase2", "reset2", "reset1")]
        pulses = [found[name][1] for name in ("phase1", "phase2", "reset2", "reset1")]
        assert steps == pytest.approx(list(cmloopbench.STEPS))
        assert pulses == pytest.approx([step + cmloopbench.PULSE_DELAY for step in cmloopbench.STEPS])
    assert "foreach start 18.0e-6 21.4e-6 24.8e-6 28.2e-6" in (root / "benches/ota1.sp").read_text()
