"""Runs every bench of the crossings configuration at each of its corners and tabulates the figures."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/astartrim_crossings.toml"
OUT = pathlib.Path("build/crossings")
WORKERS = int(os.environ.get("CROSSINGS_JOBS", "2"))

# the sign-off configuration's rows give the limits
LIMIT_FILES = ["signoff/astartrim.limits.toml", "signoff/astartrim.toml"]

# a summary line of signoff sim: "BENCH CORNER: name=value, name=lo..hi"
NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
FIGURE = re.compile(rf"([a-z0-9_]+)=({NUMBER}(?:\.\.{NUMBER})?)(?:,|$)", re.IGNORECASE)


def run(bench, corner):
    folder = OUT / f"{bench}.{corner}"
    log = OUT / f"{bench}.{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    return bench, corner, code, log.read_text()


def figures(bench, corner, text):
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        return None
    body = lines[0][len(prefix):]
    found = dict(FIGURE.findall(body))
    # every comma-separated item must have been read
    if len(found) != len(body.split(", ")):
        return None
    return found


def limits():
    rows = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            # the benches run at their defaults (rng = 0): a row with its own `at` is not theirs
            if "at" in row:
                continue
            rows.setdefault(row["figure"], []).append(row)
    return rows


def bounds(text):
    parts = [float(x) for x in text.split("..")]
    return min(parts), max(parts)


def describe(row):
    words = []
    if "min" in row:
        words.append(f">= {row['min']:g}")
    if "max" in row:
        words.append(f"<= {row['max']:g}")
    label = " and ".join(words)
    if row.get("statistic"):
        label += f" ({row['statistic']})"
    if row.get("corners") == ["tt"]:
        label += " at tt"
    if row.get("stretch"):
        label += " stretch"
    return f"{label} ({row['name']})"


def outside(row, text):
    low, high = bounds(text)
    return ("min" in row and low < row["min"]) or ("max" in row and high > row["max"])


def main():
    config = tomllib.loads(pathlib.Path(CONFIG).read_text())
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]
    OUT.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in benches for corner in corners]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for bench, corner, code, text in pool.map(lambda job: run(*job), jobs):
            found = figures(bench, corner, text)
            results[bench, corner] = found if code == 0 else None
            state = "ran" if results[bench, corner] is not None else f"FAILED (exit {code})"
            print(f"crossings: {bench} at {corner}: {state}", flush=True)

    rows = limits()
    table = ["Written by make crossings (crossings/run.py); each figure as signoff sim printed it,",
             "lo..hi where a bench prints it more than once. Bold: outside a row's limit (stretch rows aside).", ""]
    failed = []
    for bench in benches:
        names = []
        for corner in corners:
            for name in results[bench, corner] or {}:
                if name not in names:
                    names.append(name)
        table += [f"### {bench}", "",
                  "| figure | limit | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for name in names:
            bound = rows.get(f"{bench}.{name}", [])
            cells = []
            for corner in corners:
                value = (results[bench, corner] or {}).get(name)
                if value is None:
                    cells.append("none")
                elif any(outside(row, value) for row in bound if not row.get("statistic") and not row.get("stretch")):
                    cells.append(f"**{value}**")
                else:
                    cells.append(value)
            limit = "; ".join(describe(row) for row in bound)
            table.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        for corner in corners:
            if results[bench, corner] is None:
                failed.append(f"{bench} at {corner}")
                table.append(f"| run failed at {corner} | | " + " | ".join("" for _ in corners) + " |")
        table.append("")
    table.append("Command: signoff sim crossings/astartrim_crossings.toml BENCH --corner NAME")
    (OUT / "table.md").write_text("\n".join(table) + "\n")
    print(f"crossings: table in {OUT / 'table.md'}")
    if failed:
        print("crossings: runs that failed or printed no figures: " + ", ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
