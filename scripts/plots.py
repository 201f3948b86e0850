#!/usr/bin/env python3
"""Datasheet plots: python3 scripts/plots.py WORK_DIR PNG_DIR.

The ramp plot comes from a whole-converter run at tt and 1.6 V on the
extracted ramp core, set up by signoff sim and run again with the waveforms
written out, and the wake plot in the same way from the startup bench at
ff_hot. The transfer and linearity plots come from the model bench at tt.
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


def bench_waveforms(work, bench, corner, printed, transient, nodes):
    """Nodes of one bench run, set up by signoff sim at 1.6 V and run again with wrdata."""
    out = work / bench
    # signoff sim exits non-zero while a row of the bench is open, so the run is
    # taken as good when it printed its figure
    result = subprocess.run(["signoff", "sim", "signoff/ramp_adc.toml", bench, "--corner", corner,
                             "--at", "vrect=1.6", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    if not re.search(rf"^{bench} {corner} vrect=1.6: .* {printed}=", result.stdout, re.M):
        raise PlotError(f"the {bench} bench printed no {printed}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = out / f"spec/{bench}/{corner}_vrect_1.6"
    deck = (folder / "run.sp").read_text()
    if transient not in deck:
        raise PlotError(f"no transient line in {folder / 'run.sp'}")
    deck = deck.replace(transient, transient + f"wrdata waveforms.txt {' '.join(nodes)}\n")
    (folder / "plot.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    table = folder / "waveforms.txt"
    if result.returncode != 0 or not table.exists():
        raise PlotError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes) or len(data) < 100:
        raise PlotError(f"unexpected table in {table}: shape {data.shape}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(len(nodes))]


def conversion_waveforms(work):
    """Ramp, held level and comparator of one conversion at tt and 1.6 V."""
    nodes = ["v(xadc.xcore.ramp)", "v(xadc.hold)", "v(xadc.cmp)", "v(xadc.ramp_reset)"]
    time, (ramp, hold, cmp, reset) = bench_waveforms(work, "convert", "tt", "code",
                                                     "tran 50n 61u 0 200n\n", nodes)
    return time, ramp, hold, cmp, reset


def ramp_slope(time, ramp, start, span):
    """Slope of the ramp over span after start, by a straight-line fit."""
    window = (time >= start) & (time <= start + span)
    if np.count_nonzero(window) < 5:
        raise PlotError(f"too few points on the ramp after {start * 1e6:.1f} us")
    return np.polyfit(time[window], ramp[window], 1)[0]


def wake_plot(work, png):
    """Bias lines and the first ramp after pd falls, against the settled ramp, at ff_hot."""
    nodes = ["v(xadc.xcore.vbp)", "v(xadc.xcore.vcp)", "v(xadc.xcore.xsource_x4)",
             "v(xadc.xcore.ramp)", "v(xadc.ramp_reset)"]
    time, (vbp, vcp, drain, ramp, reset) = bench_waveforms(work, "startup", "ff_hot", "code_error_lsb",
                                                           "tran 50n 97u 0 200n\n", nodes)
    pd_fall = 0.2e-6
    falling = np.flatnonzero((reset[:-1] > 0.66) & (reset[1:] <= 0.66))
    if len(falling) < 2:
        raise PlotError("the startup run released the ramp fewer than two times")
    first, settled = time[falling[0]], time[falling[1]]

    # ramp current of the first conversion against the settled one, from slopes over 1 us
    step = 1e-6
    offsets = np.arange(0.5e-6, 18e-6, step)
    error = [100 * (ramp_slope(time, ramp, first + offset, step)
                    / ramp_slope(time, ramp, settled + offset, step) - 1) for offset in offsets]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    window = time < 45e-6
    micro = 1e6 * (time[window] - pd_fall)
    top.plot(micro, vbp[window], label="vbp, mirror gates")
    top.plot(micro, drain[window], label="trim leg 4 drain")
    top.plot(micro, vcp[window], label="vcp, cascode gates")
    top.axvline(1e6 * (first - pd_fall), color="grey", linewidth=0.5)
    top.set_ylabel("V")
    top.legend(loc="lower right", frameon=False, fontsize=8)
    bottom.plot(1e6 * (first + offsets + step / 2 - pd_fall), error, marker=".")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("ramp current\nerror (%)")
    bottom.set_xlabel("us after pd falls")
    figure.suptitle("Wake at ff_hot, extracted ramp core: first ramp against a settled one", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def ramp_plot(work, png):
    time, ramp, hold, cmp, reset = conversion_waveforms(work)
    release = time[np.argmax((time > 20e-6) & (reset < 0.6))]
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
        wake_plot(work, pngs / "wake.png")
        model_plots(work, pngs / "transfer.png", pngs / "linearity.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
