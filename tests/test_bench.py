"""run_decks: side by side or one at a time, every log returned, a failed deck named."""

import pytest

from nuthatch import bench
from nuthatch.waves import WaveError


def divider(top):
    return f"divider\nv1 a 0 {top}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"mid = $&v(b)\"\n.endc\n.end\n"


@pytest.mark.parametrize("side_by_side", [True, False])
def test_every_deck_runs_and_keeps_its_own_log(tmp_path, side_by_side):
    logs = bench.run_decks({"low": divider(1.0), "high": divider(4.0)}, tmp_path, 1, side_by_side)
    assert "mid = 0.75" in logs["low"]
    assert "mid = 3" in logs["high"]
    assert (tmp_path / "low" / "run.log").read_text() == logs["low"]


@pytest.mark.parametrize("side_by_side", [True, False])
def test_a_failed_deck_is_named(tmp_path, side_by_side):
    broken = "broken\nr1 a 0 1k\n.control\nrun_no_such_command\n.endc\n.end\n"
    with pytest.raises(WaveError, match="broken_one"):
        bench.run_decks({"good": divider(1.0), "broken_one": broken}, tmp_path, 1, side_by_side)
