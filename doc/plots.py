"""Datasheet plots from the last sign-off run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.noise import noise_factor  # noqa: E402
from measure.sparam import reflection  # noqa: E402
from measure.table import read_table  # noqa: E402

RUN = ROOT / "build/signoff/elbal/spec"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
STYLE = {"tt": dict(color="black", linewidth=2.0), "slow_hot": dict(color="tab:red"),
         "slow_cold": dict(color="tab:blue"), "fast_cold": dict(color="tab:green")}
BAND = (48, 860)


def main():
    # gain, S11 and noise figure at each corner
    print("plots: reading", RUN)
    figure, axes = plt.subplots(3, 1, figsize=(6, 7.5), sharex=True)
    for corner in CORNERS:
        ac = read_table(RUN / "sparam" / corner / "ac.dat")
        noise = read_table(RUN / "noise" / corner / "noise.dat")
        megahertz = ac["frequency"].real / 1e6
        gain = 20 * np.log10(np.abs(ac["outp"] - ac["outn"]) / np.abs(ac["in"]))
        s11 = 20 * np.log10(np.abs(reflection(ac["in"] / ac["iin"])))
        nf = 10 * np.log10(noise_factor(noise["inoise"]))
        axes[0].semilogx(megahertz, gain, label=corner, **STYLE[corner])
        axes[1].semilogx(megahertz, s11, **STYLE[corner])
        axes[2].semilogx(noise["frequency"] / 1e6, nf, **STYLE[corner])
    for axis, label, limit in zip(axes, ("Gain (dB)", "S11 (dB)", "NF (dB)"), (13, -8, 5.5)):
        axis.set_ylabel(label)
        axis.axhline(limit, color="gray", linestyle="--", linewidth=1)
        axis.axvspan(*BAND, color="0.93", zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8, ncol=2)
    axes[2].set_xlabel("Frequency (MHz)")
    axes[2].set_xlim(10, 3000)
    figure.suptitle("Elbal extracted core, sign-off run at the four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/elbal_ac.png", dpi=80)
    print("plots: wrote doc/elbal_ac.png")

    # power-up at typical
    tran = read_table(RUN / "tran" / "tt" / "tran.dat")
    microseconds = tran["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(microseconds, tran["vsup"], label="vdd", color="gray")
    axes[0].plot(microseconds, tran["in"], label="in", color="black")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    for name, color in (("vrlp", "tab:red"), ("vrln", "tab:blue"), ("vrbld", "tab:green")):
        axes[1].plot(microseconds, tran[name].real, label=name, color=color)
    axes[1].set_ylabel("Drop across the load (V)")
    axes[1].set_xlabel("Time (us)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.axvspan(2.8, 3.0, color="0.9", zorder=0)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Power-up at tt, extracted core: settling window shaded, tone from 3 us", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/elbal_powerup.png", dpi=80)
    print("plots: wrote doc/elbal_powerup.png")


if __name__ == "__main__":
    main()
