"""Sums the noise bench's per-source densities at 1 kHz by device group and refers them to the input."""
import math
import pathlib
import re
import sys

# a print line of the noise1 plot: "onoise_NAME = VALUE", NAME may hold spaces
LINE = re.compile(r"^onoise_(.+?) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"

# groups as the datasheet names them, in print order
GROUPS = ["m1", "m2", "rf", "dac", "mirror", "cascode", "tail", "ota_rest", "bias", "switches", "source", "other"]


def fail(message):
    print(f"noise_groups: {message}")
    sys.exit(1)


def ota_roles(cells):
    """Each ota_core instance's group: MOS by gate net (inp M1, inn M2, vbd and its steering DAC, the mirror, cascodes, tail), the rest OTA."""
    text = cells.read_text()
    body = re.search(r"^\.subckt ota_core .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        fail(f"no ota_core in {cells}")
    devices = {}
    roles = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sg13_lv_"):
            devices[words[0].lower()] = [w.lower() for w in words[1:5]]
        elif words and words[0][0] in "xX":
            roles[words[0].lower()] = "ota_rest"
    units = {d for name, (d, g, s, b) in devices.items() if g == "vbd" and d != "vdd"}
    for name, (d, g, s, b) in devices.items():
        if g == "inp":
            roles[name] = "m1"
        elif g == "inn":
            roles[name] = "m2"
        elif g == "vbd" or d in units or s in units:
            roles[name] = "dac"
        elif g == "d":
            roles[name] = "mirror"
        elif g == "vcn":
            roles[name] = "cascode"
        elif g == "vbp" and "s" in (d, s):
            roles[name] = "tail"
        else:
            roles[name] = "ota_rest"
    if not any(r == "m1" for r in roles.values()) or not any(r == "m2" for r in roles.values()):
        fail("no input device found in ota_core")
    return roles


def group(path, roles):
    parts = path.split(".")
    if parts[0] == "n" and len(parts) > 2:
        parts = parts[1:-1]
    if parts[:2] == ["xa", "xota"] and len(parts) == 3:
        if parts[2] not in roles:
            fail(f"noise source {path} is no ota_core device")
        return roles[parts[2]]
    if parts[:2] == ["xa", "xfb"]:
        # Rf0 and Rf1's segments, the range switches and their driver
        if len(parts) > 2 and parts[2].startswith("xrf"):
            return "rf"
        if len(parts) > 2 and parts[2].startswith(("xsr", "xir", "xib")):
            return "switches"
        return "other"
    if parts[:2] == ["xa", "xbias"]:
        return "bias"
    if parts[:2] == ["xa", "xsw"]:
        return "switches"
    if parts == ["rs"]:
        return "source"
    return "other"


def passes(log):
    """The per-source lines of each pass, between its noise_pass and noise_pass_end lines."""
    found = {}
    current = None
    for line in log.splitlines():
        start = re.match(r"^noise_pass (\S+)$", line)
        if start:
            current = start.group(1)
            found[current] = {"lines": [], "zt": None}
            continue
        if re.match(r"^noise_pass_end ", line):
            current = None
            continue
        if current is None:
            continue
        zt = re.match(rf"^noise_zt_ohm = ({NUMBER})$", line)
        if zt:
            found[current]["zt"] = float(zt.group(1))
            continue
        item = LINE.match(line)
        if item:
            found[current]["lines"].append((item.group(1), float(item.group(2))))
    return found


def main():
    folder = pathlib.Path(sys.argv[1])
    roles = ota_roles(folder / "cells.spice")
    found = passes((folder / "run.log").read_text())
    if sorted(found) != ["at0", "at5"]:
        fail(f"passes found: {sorted(found)}, expected at0 and at5")
    for tag in ("at0", "at5"):
        lines = found[tag]["lines"]
        zt = found[tag]["zt"]
        names = {name: value for name, value in lines}
        if zt is None or zt <= 0 or "spectrum" not in names:
            fail(f"pass {tag}: no transimpedance or total")
        total = names.pop("spectrum")
        # a source's total is the name that its components extend with "_"
        sources = [n for n in names if any(m.startswith(n + "_") for m in names if m != n)]
        if not sources:
            fail(f"pass {tag}: no noise source found")
        power = {g: 0.0 for g in GROUPS}
        for name in sources:
            power[group(name, roles)] += names[name] ** 2
        summed = math.sqrt(sum(power.values()))
        if abs(summed / total - 1) > 0.01:
            fail(f"pass {tag}: the sources sum to {summed:.4g} V/rtHz against the total {total:.4g}")
        print(f"noise_sources_{tag} = {len(sources)}")
        print(f"noise_total_pa_{tag} = {total / zt * 1e12:.5g}")
        for g in GROUPS:
            print(f"noise_{g}_pa_{tag} = {math.sqrt(power[g]) / zt * 1e12:.5g}")


if __name__ == "__main__":
    main()
