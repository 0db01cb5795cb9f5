#!/usr/bin/env python3
"""Draws the README's plots from the trim, function and noise budget runs that `make plots` makes."""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prodtest import measure, spice  # noqa: E402
from benches import function  # noqa: E402

TRIM = ROOT / "build/signoff/habfcg.sim.trim/spec/trim/tt"
POWER_UP = ROOT / "build/signoff/habfcg.sim.function/spec/function/tt"
NOISE = ROOT / "build/budgets/noise/spec/budget_noise"
NOISE_CORNERS = ("tt", "ff_hot")
OUT = ROOT / "doc"


def transimpedance():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(8):
        frequency, magnitude = spice.read_wrdata(TRIM / f"ac_code{code}.txt")
        # the drive is in microamperes, so volts per volt are megaohms
        axis.semilogx(frequency, 20 * np.log10(magnitude * 1e6), label=f"code {code}")
    axis.set(xlim=(1e7, 3e10), ylim=(40, 65), xlabel="frequency (Hz)", ylabel="Zt at out (dBOhm)",
             title="Transimpedance at every trim code, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "transimpedance_tt.png")


def steps():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(8):
        time, value = spice.read_wrdata(TRIM / f"step{code}_out.txt")
        axis.plot(time * 1e9, (value - value[0]) * 1e3, label=f"code {code}")
    axis.set(xlim=(0, 3), xlabel="time (ns)", ylabel="out - initial (mV)",
             title="20 uA photocurrent step at every code, tt, 1.8 V, 27 C")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "steps_tt.png")


def eye():
    time, value = spice.read_wrdata(POWER_UP / "prbs.txt")
    start = function.SETTLE + function.SKIPPED_BITS * function.BIT_TIME
    keep = time >= start
    phase = ((time[keep] - start) % (2 * function.BIT_TIME)) * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(phase, value[keep] * 1e3, ",", alpha=0.6)
    axis.set(xlabel="time in two bits (ps)", ylabel="out (mV)", title="PRBS7 eye at 1.25 Gb/s, 0 to 20 uA, tt, extracted core")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "eye_tt.png")


def noise():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in NOISE_CORNERS:
        frequency, density = spice.read_wrdata(NOISE / corner / "noise_spectrum.txt")
        # the drive is in microamperes, so the density reads in uA/sqrt(Hz)
        axis.loglog(frequency, density * 1e6, label=corner)
    axis.set(xlim=(1e6, 1.2e9), ylim=(10, 200), xlabel="frequency (Hz)",
             ylabel="input-referred noise (pA/sqrt(Hz))",
             title="Input-referred noise density at code 3, extracted core")
    axis.set_yticks([10, 20, 50, 100, 200])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "noise_density.png")


if __name__ == "__main__":
    try:
        transimpedance()
        steps()
        eye()
        noise()
    except measure.MeasurementError as error:
        sys.exit(f"plots: {error}; run `make plots`, which makes the runs first")
