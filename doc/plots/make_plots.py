"""Draw the datasheet curves from the trim and loop benches at tt (extracted core).

Run with `make plots`; it needs matplotlib, which CI does not install.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.measure import read_wrdata  # noqa: E402

CONFIG = "signoff/padripple.toml"
RUNS = ROOT / "build/signoff"


def simulate(bench):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"], cwd=ROOT, check=True)


def rejection(name):
    freq, vectors = read_wrdata(RUNS / "padripple.sim.trim/spec/trim/tt" / name, ["v(VIN)", "v(VOUT)", "v(xdut.xreg.pg)"])
    return freq, -20 * np.log10(np.abs(vectors["v(VOUT)"] / vectors["v(VIN)"]))


def psrr_plot():
    simulate("trim")
    freq, on = rejection("ac_ff_on.txt")
    _, off = rejection("ac_ff_off.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freq, on, label="feed-forward on, trimmed code")
    axes.semilogx(freq, off, label="feed-forward off")
    axes.axhline(40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("padripple supply rejection, tt, 10 mA, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/psrr_tt.png")


def loop_plot():
    simulate("loop")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    for load, folder in (("0 mA", "tt_iload_0"), ("10 mA", "tt_iload_0.01")):
        freq, vectors = read_wrdata(RUNS / "padripple.sim.loop/spec/loop" / folder / "loop.txt", ["loop_gain"])
        gain = vectors["loop_gain"]
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=load)
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=load)
    gain_axes.axhline(0, color="gray", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    gain_axes.set_title("padripple loop gain, tt, extracted core")
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/loop_tt.png")


if __name__ == "__main__":
    psrr_plot()
    loop_plot()
