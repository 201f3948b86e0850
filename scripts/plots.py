#!/usr/bin/env python3
"""Datasheet plots: python3 scripts/plots.py WORK_DIR PNG_DIR.

The ramp plot comes from a whole-converter run at tt and 1.6 V on the
extracted ramp core, set up by signoff sim and run again with the waveforms
written out.
"""

import os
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
    run(["signoff", "sim", "signoff/ramp_adc.toml", "convert", "--corner", "tt",
         "--at", "vrect=1.6", "--out", str(out)], ROOT)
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

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(clocks, 1e3 * ramp[window], label="ramp")
    top.plot(clocks, 1e3 * hold[window], label="held level")
    top.set_ylabel("mV")
    top.legend(loc="upper left", frameon=False)
    bottom.plot(clocks, cmp[window], color="black")
    bottom.set_ylabel("cmp (V)")
    bottom.set_xlabel("clocks from code 0")
    figure.suptitle("Conversion at VRECT 1.6 V, tt, extracted ramp core", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    work, pngs = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        ramp_plot(work, pngs / "ramp_conversion.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
