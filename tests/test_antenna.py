import re
import subprocess
import sys
from pathlib import Path

import pytest

from tsuga_lna.antenna import ReportError, judge, read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CLEAN, ANT_B = CASES / "antenna_clean.lyrdb", CASES / "antenna_ant_b.lyrdb"
DECK_LOG = CASES / "antenna_deck.log"


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "tsuga_lna.antenna", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_clean_report_has_no_violation():
    report = read(CLEAN, "lna_core")
    assert len(report.rules) == 10
    assert report.violations == 0
    assert report.places == []


def test_ant_b_violation_is_counted_under_its_rule():
    report = read(ANT_B, "lna_core")
    assert report.rules["Ant.b_Metal2"] == 1
    assert report.violations == 1
    assert report.places == [("Ant.b_Metal2", "lna_core", "polygon: (6.94,106.06;6.94,107.06;7.07,107.06;7.07,106.06)")]


@pytest.mark.parametrize("path, reason", [
    (CASES / "antenna_garbled.lyrdb", "not readable as XML"),
    (CASES / "antenna_missing.lyrdb", "no report"),
])
def test_unreadable_report_is_refused(path, reason):
    with pytest.raises(ReportError, match=reason):
        read(path, "lna_core")


def test_report_of_another_cell_is_refused():
    with pytest.raises(ReportError, match="top cell 'lna_core', not 'lna_diff_core'"):
        read(CLEAN, "lna_diff_core")


def test_report_with_no_rules_is_refused(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(re.sub(r"  <category>.*?</category>\n", "", CLEAN.read_text(), flags=re.S))
    with pytest.raises(ReportError, match="no rule categories"):
        read(path, "lna_core")


@pytest.mark.parametrize("old, new, reason", [
    ("antenna.drc", "ihp-sg13g2.drc", "not written by the antenna deck"),
    ("<name>Ant.c</name>", "<name>M1.a</name>", "not antenna rules: M1.a"),
    ("<name>Ant.b_TopMetal2</name>", "<name>Ant.e_TopMetal2</name>", "Ant.b_TopMetal2 are not in the report"),
])
def test_report_that_is_not_the_antenna_decks_is_refused(tmp_path, old, new, reason):
    path = tmp_path / "report.lyrdb"
    path.write_text(CLEAN.read_text().replace(old, new, 1))
    with pytest.raises(ReportError, match=reason):
        read(path, "lna_core")


def test_violation_of_an_undeclared_rule_is_refused(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(ANT_B.read_text().replace("'Ant.b_Metal2'", "'Ant.z'"))
    with pytest.raises(ReportError, match="'Ant.z', which the report does not declare"):
        read(path, "lna_core")


def test_error_in_a_log_makes_a_clean_report_unjudged(tmp_path):
    output = tmp_path / "run_drc.out"
    output.write_text("INFO    | Running antenna checks\nERROR: antenna.drc:120: undefined method 'foo'\n")
    report, errors = judge(CLEAN, "lna_core", logs=[output], deck_log=DECK_LOG, status=0)
    assert report.violations == 0
    assert len(errors) == 1 and "undefined method" in errors[0]


def test_violation_summary_of_run_drc_is_no_log_error(tmp_path):
    output = tmp_path / "run_drc.out"
    output.write_text("25-Dec-2026 06:30:27 | ERROR   | =====\n"
                      "25-Dec-2026 06:30:27 | ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n"
                      "25-Dec-2026 06:30:27 | ERROR   | Violated rules are : {'Ant.b_Metal2'}\n")
    report, errors = judge(ANT_B, "lna_core", logs=[output], deck_log=DECK_LOG, status=1)
    assert report.violations == 1
    assert errors == []


def test_deck_log_that_stops_early_is_refused(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("".join(line + "\n" for line in DECK_LOG.read_text().splitlines() if "Ant.g" not in line))
    with pytest.raises(ReportError, match="does not show Ant.g executed"):
        judge(CLEAN, "lna_core", deck_log=log)


def test_failed_run_with_a_clean_report_is_unjudged():
    _, errors = judge(CLEAN, "lna_core", deck_log=DECK_LOG, status=1)
    assert errors == ["run_drc.py exited 1 with no violation in its report"]


def test_script_exit_codes_and_figures():
    clean = run_script(CLEAN, "--cell", "lna_core", "--deck-log", DECK_LOG, "--status", 0)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "ant_b_metal2_violations = 0" in clean.stdout.splitlines()
    assert "antenna_violations = 0" in clean.stdout.splitlines()

    # a violation fails even when run_drc.py's exit code says otherwise
    broken = run_script(ANT_B, "--cell", "lna_core", "--status", 0)
    assert broken.returncode == 1
    assert "ant_b_metal2_violations = 1" in broken.stdout.splitlines()
    assert broken.stdout.splitlines()[-1].startswith("ANTENNA FAIL: 1 violation(s) of Ant.b_Metal2")

    for path in (CASES / "antenna_garbled.lyrdb", CASES / "antenna_missing.lyrdb"):
        unread = run_script(path, "--cell", "lna_core")
        assert unread.returncode == 2
        assert unread.stdout.startswith("ANTENNA NOT JUDGED")
