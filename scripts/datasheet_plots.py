import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pixelfront.figures import read_figures
from pixelfront.scurve import fit_scurve, hit_fraction

CURVES = ROOT / "build/curves"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES_FC = [0.2, 0.4, 0.7, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6]
CDET_FF = [0, 40, 80, 120, 160]
STYLE = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


def run_folder(bench, corner):
    folders = sorted((CURVES / bench / "spec" / bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        sys.exit(f"expected one run of {bench} at {corner}, found {len(folders)}")
    return folders[0]


def columns(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        sys.exit(f"{path}: unreadable")
    return data


def figure(width=4.6, height=3.0):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def pulses():
    fig, axis = figure()
    for corner in CORNERS:
        for charge, line in (("1f", "-"), ("4f", "--")):
            data = columns(run_folder("curve_pulse", corner) / f"pulse_{charge}.txt")
            time, shp = data[:, 0], data[:, 1]
            base = np.interp(0.99e-6, time, shp)
            axis.plot((time - 1e-6) * 1e6, (shp - base) * 1e3, line, color=STYLE[corner],
                      label=f"{corner}, {charge.rstrip('f')} fC")
    axis.set_xlim(-0.2, 5)
    axis.set_xlabel("time after the charge (us)")
    axis.set_ylabel("shp from its baseline (mV)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, "curve_pulse.png")


def logged_series(bench, corner, prefix, count):
    """Figures prefix_0 .. prefix_(count - 1) printed by one run."""
    names = [f"{prefix}_{index}" for index in range(count)]
    values = read_figures((run_folder(bench, corner) / "run.log").read_text(), names)
    return np.array([values[name] for name in names])


def linearity():
    fig, axis = figure()
    for corner in CORNERS:
        peaks = logged_series("curve_linearity", corner, "peak", len(CHARGES_FC))
        charges = np.array(CHARGES_FC)
        fitted = (charges >= 0.4) & (charges <= 4)
        slope, offset = np.polyfit(charges[fitted], peaks[fitted], 1)
        axis.plot(charges, peaks - (offset + slope * charges), "o-", color=STYLE[corner],
                  label=f"{corner}, {slope:.1f} mV/fC")
    axis.axvspan(0.4, 4, color="0.9", zorder=0)
    axis.set_xlabel("charge (fC); shaded: fitted range")
    axis.set_ylabel("peak from the straight line (mV)")
    axis.legend(fontsize=7)
    save(fig, "curve_linearity.png")


def enc():
    fig, axis = figure()
    for corner in CORNERS:
        axis.plot(CDET_FF, logged_series("curve_enc", corner, "enc", len(CDET_FF)), "o-", color=STYLE[corner],
                  label=corner)
    axis.axhline(250, color="k", lw=0.8)
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC at 1 nA (e rms)")
    axis.legend(fontsize=7)
    save(fig, "curve_enc.png")


def wake():
    fig, axis = figure()
    for corner in CORNERS:
        data = columns(run_folder("curve_wake", corner) / "wake.txt")
        time, shp, ready = data[:, 0], data[:, 1], data[:, 2]
        final = np.interp(4.15e-6, time, shp)
        axis.plot((time - 0.5e-6) * 1e6, (shp - final) * 1e3, color=STYLE[corner], label=f"{corner}, shp")
        rise = time[np.argmax(ready > ready.max() / 2)]
        axis.axvline((rise - 0.5e-6) * 1e6, color=STYLE[corner], ls=":", lw=1)
    axis.axhspan(-3, 3, color="0.85", zorder=0)
    axis.set_ylim(-60, 60)
    axis.set_xlim(0, 4.5)
    axis.set_xlabel("time after en (us); dotted: ready; shaded: 3 mV")
    axis.set_ylabel("shp from its settled level (mV)")
    axis.legend(fontsize=7)
    save(fig, "curve_wake.png")


def scurves():
    fig, axis = figure()
    scans = sorted((ROOT / "build/scurves").glob("scurve_*fc.txt"))
    if not scans:
        sys.exit("no threshold scans in build/scurves: make scurves first")
    strobes = int(re.search(r"STROBES = (\d+)", (ROOT / "scripts/scurves.py").read_text()).group(1))
    for index, scan in enumerate(scans):
        data = np.loadtxt(scan)
        thresholds, hits = data[:, 0], data[:, 1].astype(int)
        fit = fit_scurve(thresholds, hits, [strobes] * len(hits), edge="falling")
        grid = np.linspace(thresholds[0], thresholds[-1], 200)
        colour = f"C{index}"
        charge = scan.stem.removeprefix("scurve_").removesuffix("fc")
        axis.plot(thresholds * 1e3, hits / strobes, "o", color=colour, ms=3)
        axis.plot(grid * 1e3, hit_fraction(grid, fit.mu, fit.sigma, "falling"), color=colour,
                  label=f"{charge} fC injected")
    axis.set_xlabel("vth (mV)")
    axis.set_ylabel("hits per strobe")
    axis.legend(fontsize=7)
    save(fig, "curve_scurves.png")


def main():
    plots = {"pulse": pulses, "linearity": linearity, "enc": enc, "wake": wake, "scurves": scurves}
    for name in sys.argv[1:] or plots:
        plots[name]()


if __name__ == "__main__":
    main()
