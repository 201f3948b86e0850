#!/usr/bin/env python3
"""Datasheet plots: python3 scripts/plots.py WORK_DIR PNG_DIR.

The ramp plot comes from a whole-converter run at tt and 1.6 V on the
extracted ramp core, set up by signoff sim and run again with the waveforms
written out. The transfer and linearity plots come from the model bench at tt.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CLOCK_S = 250e-9
SIZE = (6.4, 3.4)


class PlotError(Exception):
    pass


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(map(str, command))} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def conversion_waveforms(work):
    """Ramp, held level and comparator of one conversion at tt and 1.6 V."""
    out = work / "convert"
    # signoff sim exits non-zero while a row of the bench is open, so the run is
    # taken as good when it printed its code
    result = subprocess.run(["signoff", "sim", "signoff/ramp_adc.toml", "convert", "--corner", "tt",
                             "--at", "vrect=1.6", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    if not re.search(r"^convert tt vrect=1.6: .* code=\d+", result.stdout, re.M):
        raise PlotError(f"the conversion printed no code:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = out / "spec/convert/tt_vrect_1.6"
    deck = (folder / "run.sp").read_text()
    marker = "tran 50n 80u 0 200n\n"
    if marker not in deck:
        raise PlotError(f"no transient line in {folder / 'run.sp'}")
    nodes = "v(xadc.xcore.ramp) v(xadc.hold) v(xadc.cmp) v(xadc.ramp_reset)"
    deck = deck.replace(marker, marker + f"wrdata waveforms.txt {nodes}\n")
    (folder / "plot.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    table = folder / "waveforms.txt"
    if result.returncode != 0 or not table.exists():
        raise PlotError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 100:
        raise PlotError(f"unexpected table in {table}: shape {data.shape}")
    time = data[:, 0]
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def ramp_plot(work, png):
    time, ramp, hold, cmp, reset = conversion_waveforms(work)
    release = time[np.argmax((time > 40e-6) & (reset < 0.6))]
    window = (time > release - 2e-6) & (time < release + 26e-6)
    clocks = (time[window] - release) / CLOCK_S - 14

    figure, axes = plt.subplots(2, 2, figsize=(8.0, 3.6), sharex="col",
                                gridspec_kw={"height_ratios": [3, 1], "width_ratios": [2, 1]})
    (top, zoom_top), (bottom, zoom_bottom) = axes
    top.plot(clocks, 1e3 * ramp[window], label="ramp")
    top.plot(clocks, 1e3 * hold[window], label="held level")
    top.set_ylabel("mV")
    top.legend(loc="upper left", frameon=False)
    bottom.plot(clocks, cmp[window], color="black")
    bottom.set_ylabel("cmp (V)")
    bottom.set_xlabel("clocks from code 0")

    # comparator edge, against the crossing of ramp and held level
    difference = ramp - hold
    after = np.argmax((time > release) & (difference > 0))
    if after == 0:
        raise PlotError("the ramp never crosses the held level")
    share = -difference[after - 1] / (difference[after] - difference[after - 1])
    crossing = time[after - 1] + share * (time[after] - time[after - 1])
    near = (time > crossing - 300e-9) & (time < crossing + 500e-9)
    nanoseconds = 1e9 * (time[near] - crossing)
    zoom_top.plot(nanoseconds, 1e3 * (ramp[near] - hold[near]), color="tab:green")
    zoom_top.axhline(0, color="grey", linewidth=0.5)
    zoom_top.set_ylabel("ramp - held (mV)")
    zoom_bottom.plot(nanoseconds, cmp[near], color="black")
    zoom_bottom.set_ylim(-0.1, 1.4)
    zoom_bottom.set_xlabel("ns from crossing")
    figure.suptitle("Conversion at VRECT 1.6 V, tt, extracted ramp core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def model_curves(work):
    """Transfer and linearity from the model bench at tt, after its production trim."""
    out = work / "model"
    result = subprocess.run(["signoff", "sim", "signoff/ramp_adc.toml", "model", "--corner", "tt",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec/model/tt"
    log = folder / "command.log"
    trim = re.search(r"^trim_code = (\d+)$", log.read_text(), re.M) if log.exists() else None
    if result.returncode != 0 or not trim:
        raise PlotError(f"the model bench failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    try:
        transfer = np.loadtxt(folder / "transfer.csv", delimiter=",", skiprows=1)
        linearity = np.loadtxt(folder / "linearity.csv", delimiter=",", skiprows=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"no model curves in {folder}: {error}") from error
    if transfer.ndim != 2 or transfer.shape[1] != 2 or linearity.ndim != 2 or linearity.shape[1] != 3:
        raise PlotError(f"unexpected model curves in {folder}")
    return int(trim.group(1)), transfer, linearity


def model_plots(work, transfer_png, linearity_png):
    trim, transfer, linearity = model_curves(work)
    vrect, fraction = transfer.T
    designed = vrect / 0.0175 - 14

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(vrect, np.floor(fraction), drawstyle="steps-post", label="code")
    top.plot(vrect, designed, color="grey", linewidth=0.8, label="VRECT / 17.5 mV - 14")
    top.set_ylabel("code")
    top.legend(loc="upper left", frameon=False)
    bottom.plot(vrect, fraction - designed)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("VRECT (V)")
    figure.suptitle(f"Transfer at trim {trim}, before the offset code, model, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(transfer_png, dpi=90)
    plt.close(figure)

    codes, dnl, inl = linearity.T
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.step(codes, dnl, where="mid")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    figure.suptitle(f"Linearity over VRECT 1.0 to 2.2 V after trim {trim}, model, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(linearity_png, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    work, pngs = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        ramp_plot(work, pngs / "ramp_conversion.png")
        model_plots(work, pngs / "transfer.png", pngs / "linearity.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
