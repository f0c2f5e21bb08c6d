"""Draws the datasheet's plots from the runs of make datasheet: transimpedance, loop gain, noise, DC gain."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = pathlib.Path(sys.argv[1])
CORNERS = sys.argv[2:]
DOC = pathlib.Path("doc")
STYLE = {"figsize": (6.4, 3.6), "dpi": 90}


def columns(bench, corner, name, pairs):
    """The columns of a wrdata file: a scale and a value for each vector written."""
    path = OUT / f"{bench}.{corner}" / "spec" / bench / corner / name
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * pairs for row in rows):
        sys.exit(f"plots: {path} is not {pairs} scale and value pairs")
    return [[row[i] for row in rows] for i in range(2 * pairs)]


def finish(figure, name, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"plots: doc/{name}")


def transimpedance():
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        f, zdb, _, _ = columns("tz", corner, "tz_at0.dat", 2)
        axis.semilogx(f, [10 ** (z / 20) / 1e3 for z in zdb], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|v(out) / i(in)| (kΩ)")
    axis.set_xlim(10, 1e8)
    axis.set_yscale("log")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    finish(figure, "datasheet_tz.png", "Transimpedance at zero input (bench tz, make datasheet)")


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    for number, corner in enumerate(CORNERS):
        for at, style in (("at0", "-"), ("at5", "--")):
            f, tdb, _, tph = columns("loop", corner, f"loop_{at}.dat", 2)
            label = corner if at == "at0" else None
            gain.semilogx(f, tdb, style, color=f"C{number}", label=label, linewidth=1)
            phase.semilogx(f, tph, style, color=f"C{number}", linewidth=1)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz); solid 0 µA, dashed 5 µA")
    gain.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=8)
    finish(figure, "datasheet_loop.png", "Loop gain of the closed channel (bench loop, make datasheet)")


def noise():
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        f, density = columns("noise", corner, "noise_at5.dat", 1)
        axis.loglog(f, density, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/√Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    finish(figure, "datasheet_noise.png", "Input-referred current noise at 5 µA (bench noise, make datasheet)")


def gain():
    figure, axis = plt.subplots(**STYLE)
    for corner in CORNERS:
        _, out, _, gdb, _, branch = columns("swing", corner, "swing.dat", 3)
        # up to the top of the swing; the output folds back beyond it
        kept = [i for i, b in enumerate(branch) if b > 0.5]
        axis.plot([out[i] for i in kept], [gdb[i] for i in kept], label=corner)
    axis.axvspan(0.35, 0.75, color="grey", alpha=0.15, label="0.35 to 0.75 V")
    axis.set_xlabel("out (V)")
    axis.set_ylabel("d out / d (inp − inn) (dB)")
    axis.set_ylim(0, 80)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    finish(figure, "datasheet_gain.png", "DC gain against output, closed-loop sweep (bench swing, make datasheet)")


transimpedance()
loop()
noise()
gain()
