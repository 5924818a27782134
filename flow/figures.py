#!/usr/bin/env python3
"""ketref_ctrl flow figures: worst setup and hold slack of the OpenSTA reports, violations of the DRC reports."""
import argparse
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

SECTIONS = ("corner", "check_setup", "setup", "hold", "paths", "end")


class FlowError(Exception):
    pass


def sections(text):
    """The '== NAME' sections of one report of flow/sta.tcl, in order; each must appear once."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].split()[0] if line[3:].split() else ""
            if name in found:
                raise FlowError(f"section {name} twice")
            found[name] = [line[3:]]
        elif name is not None:
            found[name].append(line)
    missing = [s for s in SECTIONS if s not in found]
    if missing:
        raise FlowError(f"missing section(s) {', '.join(missing)}")
    return found


def worst_slack(lines, kind):
    """The one 'worst slack max|min N' line of a section; INF or anything unparsed fails."""
    values = []
    for line in lines[1:]:
        f = line.split()
        if not f:
            continue
        if f[:3] != ["worst", "slack", kind] or len(f) != 4:
            raise FlowError(f"unparsed line in the {kind} section: {line.strip()}")
        try:
            values.append(float(f[3]))
        except ValueError:
            raise FlowError(f"not a number: {line.strip()}") from None
    if len(values) != 1 or values[0] != values[0] or abs(values[0]) > 1e6:
        raise FlowError(f"expected one finite worst slack {kind}, got {values}")
    return values[0]


def sta_slacks(text):
    """(setup, hold) worst slack in ns of one corner's report; an unconstrained endpoint fails."""
    s = sections(text)
    complaints = [line for line in s["check_setup"][1:] if line.strip()]
    if complaints:
        raise FlowError(f"check_setup: {complaints[0].strip()}")
    return worst_slack(s["setup"], "max"), worst_slack(s["hold"], "min")


def drc_violations(text):
    """Number of items in a KLayout report database (.lyrdb)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"DRC report unreadable: {e}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError("not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC report has no items section")
    return len(items.findall("item"))


def figures(sta_reports, drc_reports):
    if not sta_reports or not drc_reports:
        raise FlowError("no STA or no DRC report given")
    setup, hold = [], []
    for p in sta_reports:
        try:
            s, h = sta_slacks(Path(p).read_text())
        except (OSError, FlowError) as e:
            raise FlowError(f"{p}: {e}") from None
        setup.append(s)
        hold.append(h)
    drc = 0
    for p in drc_reports:
        try:
            drc += drc_violations(Path(p).read_text())
        except (OSError, FlowError) as e:
            raise FlowError(f"{p}: {e}") from None
    return {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold), "drc_violations": drc}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--sta", nargs="+", default=[], help="flow/sta.tcl reports, one for each library")
    ap.add_argument("--drc", nargs="+", default=[], help="the kit's DRC reports (.lyrdb)")
    a = ap.parse_args(argv)
    try:
        fig = figures(a.sta, a.drc)
    except FlowError as e:
        print(f"error: flow: {e}")
        return 1
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    print(f"drc_violations = {fig['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
