"""Runs the kit's KLayout DRC decks on a GDS and reads their markers."""

import re
import subprocess
import xml.etree.ElementTree as ElementTree

from kelcap import kit

DECKS = {
    "main": ("ihp-sg13g2.drc", ["-rd", "no_feol=true", "-rd", "no_density=true"]),
    "extra": ("rule_decks/sg13g2_maximal.drc", []),
}


def markers(report, offset=None):
    """Rule name of every marker in a KLayout report, with the x of its first value over offset when given."""
    found = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        if offset is None:
            found.append(rule)
            continue
        value = item.findtext("values/value") or ""
        numbers = re.findall(r"-?\d+\.?\d*", value.split(":", 1)[-1])
        found.append((rule, round(float(numbers[0]) * 1000 / offset) if numbers else None))
    return found


def run(gds, top, folder, name, deck, options):
    report = folder / f"{name}.lyrdb"
    decks = kit.load().klayout_tech / "tech" / "drc"
    done = subprocess.run(["klayout", "-b", "-r", str(decks / deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                           "-rd", f"topcell={top}", "-rd", "thr=1", "-rd", "run_mode=flat", "-rd", "log=/dev/null",
                           *options], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    assert report.is_file(), f"the {name} deck wrote no report"
    return report
