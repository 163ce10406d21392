import re
from xml.etree import ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path.name}")
    return path.read_text()


def worst_slack(path, kind):
    """Worst slack in ns of KIND (max or min) from a report of report_worst_slack."""
    matches = re.findall(rf"^worst slack {kind} {NUMBER}\s*$", _text(path), re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{Path(path).name}: expected one worst {kind} slack, found {len(matches)}")
    return float(matches[0])


def net_load_ff(path):
    """Least and largest total capacitance of a net in fF, from a report of report_net in pF.

    The timer gives a range where the pins' rise and fall capacitances differ.
    """
    matches = re.findall(rf"^\s*Total capacitance: {NUMBER}(?:-{NUMBER})?\s*$", _text(path),
                         re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{Path(path).name}: expected one total capacitance, found {len(matches)}")
    low, high = matches[0]
    return 1000 * float(low), 1000 * float(high or low)


def route_violations(path):
    """Violations left by the detailed router, from the last count in its log."""
    matches = re.findall(r"Number of violations = (\d+)", _text(path))
    if not matches:
        raise ReportError(f"{Path(path).name}: no count of routing violations")
    return int(matches[-1])


def antenna_violations(path):
    """Net and pin violations of the last antenna check in the router's log."""
    nets = re.findall(r"Found (\d+) net violations", _text(path))
    pins = re.findall(r"Found (\d+) pin violations", _text(path))
    if not nets or not pins:
        raise ReportError(f"{Path(path).name}: no count of antenna violations")
    return int(nets[-1]) + int(pins[-1])


def drc_markers(path):
    """Markers of KLayout's DRC database, as (rule markers, density markers).

    The global density and coverage rules hold for a finished chip after its
    fill, so they are counted apart.
    """
    try:
        root = ElementTree.fromstring(_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{Path(path).name}: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{Path(path).name}: not a DRC database")
    density = set()
    for category in root.iter("category"):
        name = category.findtext("name", "")
        if re.search(r"density|coverage", category.findtext("description", ""), re.I):
            density.add(name)
    rules = fill = 0
    for item in root.find("items").iter("item"):
        name = item.findtext("category", "").strip("'")
        if name in density:
            fill += 1
        else:
            rules += 1
    return rules, fill


def derate_pct(path):
    """OCV derate in percent from the constraints written by the timer.

    Both the early and the late derate must be set, and the smaller of the two
    margins is taken.
    """
    early, late = [], []
    for line in _text(path).splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.search(rf"\s{NUMBER}\s*$", line)
        if not match:
            raise ReportError(f"{Path(path).name}: unreadable derate {line!r}")
        factor = float(match.group(1))
        if " -early" in line:
            early.append(factor)
        elif " -late" in line:
            late.append(factor)
    if not early or not late:
        raise ReportError(f"{Path(path).name}: no early and late derate")
    return round(100 * min(1 - max(early), min(late) - 1), 6)
