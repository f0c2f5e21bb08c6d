"""Kit cell models for Icarus: specify blocks removed, their delayed_* nets tied to the pins.

Icarus does not take the cells' edge-sensitive ifnone paths, and without the specify block the
delayed_* nets that $setuphold drives are left floating. Usage: cells_for_icarus.py IN OUT
"""
import re
import sys

text = open(sys.argv[1]).read()
text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)


def tie(match):
    names = [n.strip() for n in match.group(1).split(",")]
    assigns = "".join(f"\n\tassign {n} = {n[len('delayed_'):]};" for n in names)
    return match.group(0) + assigns


text = re.sub(r"^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", tie, text, flags=re.M)
if "specify" in text:
    sys.exit("cells_for_icarus: a specify block is left")
open(sys.argv[2], "w").write(text)
