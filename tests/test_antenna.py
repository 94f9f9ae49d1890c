import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from tsuga_lna.antenna import ReportError, judge, read

ROOT = Path(__file__).parent.parent

# the antenna deck's rules in its report's order
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.b_{metal}" for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]
         + ["Ant.g"])
XI1N_GATE = "polygon: (6.94,106.06;6.94,107.06;7.07,107.06;7.07,106.06)"


def report_text(violations=()):
    """A report database in the form the kit's antenna deck writes, with (rule, shape) violations."""
    categories = "".join(f"  <category>\n   <name>{rule}</name>\n   <categories>\n   </categories>\n  </category>\n"
                         for rule in RULES)
    items = "".join(f"  <item>\n   <category>'{rule}'</category>\n   <cell>lna_core</cell>\n"
                    f"   <multiplicity>1</multiplicity>\n   <values>\n    <value>{shape}</value>\n"
                    f"    <value>[#has_diode] float: 0</value>\n   </values>\n  </item>\n"
                    for rule, shape in violations)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <generator>drc: script='/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc'</generator>\n"
            f" <top-cell>lna_core</top-cell>\n <categories>\n{categories} </categories>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """Reports and the deck's log, written for these tests; the missing report is never written."""
    folder = tmp_path_factory.mktemp("antenna")
    files = SimpleNamespace(clean=folder / "clean.lyrdb", ant_b=folder / "ant_b.lyrdb",
                            garbled=folder / "garbled.lyrdb", missing=folder / "missing.lyrdb",
                            deck_log=folder / "deck.log")
    files.clean.write_text(report_text())
    files.ant_b.write_text(report_text([("Ant.b_Metal2", XI1N_GATE)]))
    # a report cut off inside an item, as by a run that died while writing it
    files.garbled.write_text(files.ant_b.read_text()[:-120])
    files.deck_log.write_text("Starting running IHP-SG13G2 Klayout DRC antenna runset on lna_core.gds\n"
                              + "".join(f"Executing rule {rule}\n" for rule in RULES))
    return files


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "tsuga_lna.antenna", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_clean_report_has_no_violation(case):
    report = read(case.clean, "lna_core")
    assert len(report.rules) == 10
    assert report.violations == 0
    assert report.places == []


def test_ant_b_violation_is_counted_under_its_rule(case):
    report = read(case.ant_b, "lna_core")
    assert report.rules["Ant.b_Metal2"] == 1
    assert report.violations == 1
    assert report.places == [("Ant.b_Metal2", "lna_core", "polygon: (6.94,106.06;6.94,107.06;7.07,107.06;7.07,106.06)")]


@pytest.mark.parametrize("name, reason", [
    ("garbled", "not readable as XML"),
    ("missing", "no report"),
])
def test_unreadable_report_is_refused(case, name, reason):
    with pytest.raises(ReportError, match=reason):
        read(getattr(case, name), "lna_core")


def test_report_of_another_cell_is_refused(case):
    with pytest.raises(ReportError, match="top cell 'lna_core', not 'lna_diff_core'"):
        read(case.clean, "lna_diff_core")


def test_report_with_no_rules_is_refused(case, tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(re.sub(r"  <category>.*?</category>\n", "", case.clean.read_text(), flags=re.S))
    with pytest.raises(ReportError, match="no rule categories"):
        read(path, "lna_core")


@pytest.mark.parametrize("old, new, reason", [
    ("antenna.drc", "ihp-sg13g2.drc", "not written by the antenna deck"),
    ("<name>Ant.c</name>", "<name>M1.a</name>", "not antenna rules: M1.a"),
    ("<name>Ant.b_TopMetal2</name>", "<name>Ant.e_TopMetal2</name>", "Ant.b_TopMetal2 are not in the report"),
])
def test_report_that_is_not_the_antenna_decks_is_refused(case, tmp_path, old, new, reason):
    path = tmp_path / "report.lyrdb"
    path.write_text(case.clean.read_text().replace(old, new, 1))
    with pytest.raises(ReportError, match=reason):
        read(path, "lna_core")


def test_violation_of_an_undeclared_rule_is_refused(case, tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(case.ant_b.read_text().replace("'Ant.b_Metal2'", "'Ant.z'"))
    with pytest.raises(ReportError, match="'Ant.z', which the report does not declare"):
        read(path, "lna_core")


def test_error_in_a_log_makes_a_clean_report_unjudged(case, tmp_path):
    output = tmp_path / "run_drc.out"
    output.write_text("INFO    | Running antenna checks\nERROR: antenna.drc:120: undefined method 'foo'\n")
    report, errors = judge(case.clean, "lna_core", logs=[output], deck_log=case.deck_log, status=0)
    assert report.violations == 0
    assert len(errors) == 1 and "undefined method" in errors[0]


def test_violation_summary_of_run_drc_is_no_log_error(case, tmp_path):
    output = tmp_path / "run_drc.out"
    output.write_text("25-Dec-2026 06:30:27 | ERROR   | =====\n"
                      "25-Dec-2026 06:30:27 | ERROR   | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n"
                      "25-Dec-2026 06:30:27 | ERROR   | Violated rules are : {'Ant.b_Metal2'}\n")
    report, errors = judge(case.ant_b, "lna_core", logs=[output], deck_log=case.deck_log, status=1)
    assert report.violations == 1
    assert errors == []


def test_deck_log_that_stops_early_is_refused(case, tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("".join(line + "\n" for line in case.deck_log.read_text().splitlines() if "Ant.g" not in line))
    with pytest.raises(ReportError, match="does not show Ant.g executed"):
        judge(case.clean, "lna_core", deck_log=log)


def test_failed_run_with_a_clean_report_is_unjudged(case):
    _, errors = judge(case.clean, "lna_core", deck_log=case.deck_log, status=1)
    assert errors == ["run_drc.py exited 1 with no violation in its report"]


def test_script_exit_codes_and_figures(case):
    clean = run_script(case.clean, "--cell", "lna_core", "--deck-log", case.deck_log, "--status", 0)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "ant_b_metal2_violations = 0" in clean.stdout.splitlines()
    assert "antenna_violations = 0" in clean.stdout.splitlines()

    # a violation fails even when run_drc.py's exit code says otherwise
    broken = run_script(case.ant_b, "--cell", "lna_core", "--status", 0)
    assert broken.returncode == 1
    assert "ant_b_metal2_violations = 1" in broken.stdout.splitlines()
    assert broken.stdout.splitlines()[-1].startswith("ANTENNA FAIL: 1 violation(s) of Ant.b_Metal2")

    for path in (case.garbled, case.missing):
        unread = run_script(path, "--cell", "lna_core")
        assert unread.returncode == 2
        assert unread.stdout.startswith("ANTENNA NOT JUDGED")
