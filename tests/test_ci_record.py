import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ci_record", Path(__file__).parent.parent / "scripts" / "ci_record.py")
ci_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_record)

REPORT = """\tUser time (seconds): 1000.50
\tSystem time (seconds): 20.25
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03.5
\tExit status: 0
"""


def test_time_report_reads_hours_minutes_and_cpu():
    assert ci_record.time_report(REPORT) == (3723.5, 1020.75, 0)
    assert ci_record.time_report(REPORT.replace("1:02:03.5", "52:22")) == (3142.0, 1020.75, 0)


def test_time_report_takes_the_last_report_and_its_status():
    assert ci_record.time_report("\tExit status: 0\n" + REPORT.replace("Exit status: 0", "Exit status: 2"))[2] == 2


@pytest.mark.parametrize("line", ["User time", "System time", "Elapsed", "Exit status"])
def test_time_report_without_a_field_fails(line):
    broken = "".join(row + "\n" for row in REPORT.splitlines() if line not in row)
    with pytest.raises(SystemExit):
        ci_record.time_report(broken)


def test_minutes_rounds_before_it_splits():
    assert ci_record.minutes(3659.6) == "61 min 0 s"
    assert ci_record.minutes(3142.0) == "52 min 22 s"
