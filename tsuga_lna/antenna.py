"""Violations of the kit's antenna deck (run_drc.py --antenna_only) on one cell."""
import argparse
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

# the deck's cumulative-metal rule on every metal; a report without these is not the antenna deck's
REQUIRED_RULES = ("Ant.a",) + tuple(f"Ant.b_{metal}" for metal in
                                    ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"))

# lines of a run's output or log that mean the run went wrong: Python's and KLayout's
# errors and the logging module's ERROR level
ERROR_LINE = re.compile(r"\bERROR\b|^Traceback \(most recent call last\)|^\S*Error\b|\berror:", re.IGNORECASE)


class ReportError(RuntimeError):
    """A report or log on which the antenna rules cannot be judged."""


@dataclass
class Report:
    path: Path
    cell: str
    rules: dict                                   # rule name to its count of violations, in the deck's order
    places: list = field(default_factory=list)    # (rule, cell, first value) of every violation

    @property
    def violations(self):
        return sum(self.rules.values())

    def figures(self):
        lines = [f"{figure_name(rule)}_violations = {count}" for rule, count in self.rules.items()]
        lines.append(f"antenna_violations = {self.violations}")
        return lines


def figure_name(rule):
    return rule.lower().replace(".", "_")


def text(element, tag):
    child = element.find(tag)
    return (child.text or "").strip() if child is not None else None


def category_names(categories, prefix=""):
    """Rule names of a <categories> element, sub-categories as parent.child as KLayout names them."""
    names = []
    for category in categories.findall("category"):
        name = text(category, "name")
        if not name:
            raise ReportError("a category has no name")
        names.append(prefix + name)
        inner = category.find("categories")
        if inner is not None:
            names += category_names(inner, prefix + name + ".")
    return names


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report (the deck did not write one)")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ReportError(f"{path}: not readable as XML ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database (root element <{root.tag}>)")

    generator = text(root, "generator") or ""
    if "antenna" not in generator:
        raise ReportError(f"{path}: not written by the antenna deck (generator {generator!r})")
    top = text(root, "top-cell")
    if top != cell:
        raise ReportError(f"{path}: report of top cell {top!r}, not {cell!r}")

    categories = root.find("categories")
    rules = category_names(categories) if categories is not None else []
    if not rules:
        raise ReportError(f"{path}: the report has no rule categories")
    foreign = [rule for rule in rules if not rule.startswith("Ant.")]
    if foreign:
        raise ReportError(f"{path}: rules that are not antenna rules: {', '.join(foreign[:5])}")
    missing = [rule for rule in REQUIRED_RULES if rule not in rules]
    if missing:
        raise ReportError(f"{path}: the antenna deck's rules {', '.join(missing)} are not in the report")

    counts = dict.fromkeys(rules, 0)
    places = []
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: the report has no <items> element")
    for item in items.findall("item"):
        rule = (text(item, "category") or "").strip("'")
        if rule not in counts:
            raise ReportError(f"{path}: a violation of {rule!r}, which the report does not declare")
        multiplicity = text(item, "multiplicity") or "1"
        try:
            count = int(multiplicity)
        except ValueError:
            raise ReportError(f"{path}: multiplicity {multiplicity!r} of a {rule} violation") from None
        counts[rule] += count
        values = item.find("values")
        first = text(values, "value") if values is not None else None
        places.append((rule, text(item, "cell") or "?", first or "no shape given"))
    return Report(path, top, counts, places)


def log_errors(path):
    """Error lines of a log, or ReportError if it is missing."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no log")
    lines = path.read_text(errors="replace").splitlines()
    return [line.strip() for line in lines if ERROR_LINE.search(line)]


def check_deck_log(path, report):
    """The deck's own log must name every rule of the report as executed, so that the run reached its end."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: the deck wrote no log")
    executed = set(re.findall(r"Executing (?:rule )?(Ant\.[A-Za-z0-9_]+)", path.read_text(errors="replace")))
    missing = [rule for rule in report.rules if rule not in executed]
    if missing:
        raise ReportError(f"{path}: the deck's log does not show {', '.join(missing[:5])} executed")


def judge(report_path, cell, logs=(), deck_log=None, status=None):
    """Returns (report, errors): errors are the reasons the run cannot be trusted."""
    report = read(report_path, cell)
    errors = []
    if deck_log is not None:
        check_deck_log(deck_log, report)
        errors += [f"{deck_log}: {line}" for line in log_errors(deck_log)]
    for log in logs:
        lines = log_errors(log)
        # run_drc.py logs the violated rules at ERROR level; those are the report's own findings
        if report.violations:
            lines = [line for line in lines if not re.search(r"Violations were detected|Violated rules are|^\S+ \S+ \| ERROR +\| =+$", line)]
        errors += [f"{log}: {line}" for line in lines]
    if status is not None and status != 0 and not report.violations:
        errors.append(f"run_drc.py exited {status} with no violation in its report")
    return report, errors


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tsuga_lna.antenna",
        description="Count the violations in a report of the kit's antenna deck and fail on any.")
    parser.add_argument("report", help="the deck's .lyrdb report")
    parser.add_argument("--cell", required=True, help="the top cell the report must be of")
    parser.add_argument("--deck-log", help="the deck's own log, which must show every rule executed")
    parser.add_argument("--log", action="append", default=[], help="another log or output of the run to scan for errors")
    parser.add_argument("--status", type=int, help="run_drc.py's exit code")
    arguments = parser.parse_args(argv)

    try:
        report, errors = judge(arguments.report, arguments.cell, arguments.log, arguments.deck_log, arguments.status)
    except ReportError as error:
        print(f"antenna: {error}", file=sys.stderr)
        print(f"ANTENNA NOT JUDGED: {error}")
        return 2
    for line in report.figures():
        print(line)
    for rule, cell, shape in report.places:
        print(f"{rule} in {cell}: {shape}")
    if errors:
        for error in errors:
            print(f"antenna: {error}", file=sys.stderr)
        print(f"ANTENNA NOT JUDGED: {len(errors)} error line(s) in the run's logs, first: {errors[0]}")
        return 2
    if report.violations:
        broken = [rule for rule, count in report.rules.items() if count]
        print(f"ANTENNA FAIL: {report.violations} violation(s) of {', '.join(broken)} on {report.cell}")
        return 1
    print(f"ANTENNA PASS: no violation of {len(report.rules)} rules on {report.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
