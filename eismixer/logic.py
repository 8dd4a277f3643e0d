import math
import re
import xml.etree.ElementTree as ElementTree


# testbench top and file, relative to the project's root, by the figure each prints
TESTBENCHES = {
    "failures": ("eismixer_ctrl_tb", "benches/ctrl/ctrl_tb.sv"),
    "unknown_after_reset": ("eismixer_ctrl_reset_tb", "benches/ctrl/reset_tb.sv"),
}


class ReportError(ValueError):
    pass


def figure(text, name):
    """The integer printed exactly once as 'NAME = N' in a testbench's output."""
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def worst_slack(text, check, corner):
    """Worst slack in ns that the flow's timing script printed for CHECK (setup or hold) at CORNER."""
    warnings = re.findall(r"^Warning: There (?:is|are) .*$", text, flags=re.MULTILINE)
    if warnings:
        raise ReportError("timing setup incomplete: " + "; ".join(warnings))
    values = re.findall(rf"^worst slack {check} {corner} (\S+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one worst {check} slack at {corner}, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError(f"unreadable {check} slack '{values[0]}'") from None
    if not math.isfinite(slack):
        raise ReportError(f"{check} slack at {corner} is {values[0]}: no constrained path")
    return slack


def route_violations(report_text, log_text):
    """Violations left by the detailed router, from its report, checked against its log.

    A clean route leaves an empty report, so the log must show that routing completed
    and end on the same count."""
    if "Complete detail routing" not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the routing log has no violation count")
    entries = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    if entries != int(counts[-1]):
        raise ReportError(f"the routing report lists {entries} violations, its log {counts[-1]}")
    return entries


def drc_errors(lyrdb_text, log_text):
    """Markers in a KLayout report database, checked against the total that the deck printed."""
    totals = re.findall(r"^Number of DRC errors: (\d+)\s*$", log_text, flags=re.MULTILINE)
    if len(totals) != 1:
        raise ReportError("the DRC log has no total, so the deck did not run to the end")
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC report: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"not a KLayout report database: <{root.tag}>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise ReportError("the DRC report has no rule categories or no item list")
    markers = len(items.findall("item"))
    if markers != int(totals[0]):
        raise ReportError(f"the DRC report holds {markers} markers, its log {totals[0]}")
    return markers
