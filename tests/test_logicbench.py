import pytest

from nuthatch import logicbench
from nuthatch.waves import WaveError

LOGIC_LOG = """\
bounds: |u1| 0.7662 with SAC off and 0.9419 on, |u2| 0.3607 off and 0.3607 on
switch 0: sac_en 0 in phase 1 of cycle 619 with debt 1 and u1 0.8084, settled in 6 cycles
miss: cycle 5 at 4109 ns, in sac_en 1 rst 0 bit 0 lclk 1, expected sgn3 en3 en1 000, got 110
checks = 63199
settling_cycles_max = 8
failures = 3
- logic_tb.sv:17: Verilog $finish
"""

RESET_LOG = """\
checks = 184
reset_unknowns = 2
reset_tb.sv:68: $finish called at 864000 (1ps)
"""


def test_known_figures():
    found = logicbench.figures(LOGIC_LOG, RESET_LOG)
    assert found == {
        "failures": 3,
        "reset_unknowns": 2,
        "settling_cycles_max": 8,
        "checks": 63199,
        "reset_checks": 184,
    }


@pytest.mark.parametrize("logic, reset", [
    (LOGIC_LOG.replace("failures = 3\n", ""), RESET_LOG),
    (LOGIC_LOG.replace("failures = 3", "failures = three"), RESET_LOG),
    (LOGIC_LOG.replace("settling_cycles_max = 8", "settling_cycles_max = -8"), RESET_LOG),
    (LOGIC_LOG + "failures = 0\n", RESET_LOG),
    (LOGIC_LOG, RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = 2.5")),
    (LOGIC_LOG, RESET_LOG.replace("reset_unknowns = 2\n", "")),
    (LOGIC_LOG.replace("checks = 63199", "checks = 0"), RESET_LOG),
    ("", ""),
])
def test_missing_or_garbled_figures_fail(logic, reset):
    with pytest.raises(WaveError):
        logicbench.figures(logic, reset)


def test_a_failed_or_missing_tool_fails(tmp_path):
    with pytest.raises(WaveError):
        logicbench.run(["false"], tmp_path, "false")
    with pytest.raises(WaveError):
        logicbench.run([str(tmp_path / "no_such_tool")], tmp_path, "missing")
