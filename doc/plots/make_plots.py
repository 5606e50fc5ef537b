"""Draw the datasheet's typical curves from signoff sim runs on the extracted core (`make plots`, needs matplotlib)."""

import csv
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.measure import best_code, read_wrdata  # noqa: E402
from benches.datasheet import SUPPLY_OHM, noise_groups, read_noise_raw  # noqa: E402
from benches.search import read_search  # noqa: E402

CONFIG = "signoff/padripple.toml"
SHEET = "sweeps/datasheet.toml"
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow", "fast")
JOBS = os.environ.get("PLOT_JOBS", "2")
NETLIST = "extracted core"
SIZE = (6, 3.6)
THERMAL_RANGE = (0.95, 1.05)


class PlotError(Exception):
    """Raised when a run leaves no data, or data that the curves cannot be trusted on."""


# runs

def simulate(config, benches, out, corners=("tt",), at=None):
    """Run signoff sim and return its spec folder and its rows as {row: {where: value}}."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", JOBS]
    command += ["--out", str(RUNS / out)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)
    spec = RUNS / out / "spec"
    rows = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return spec, rows


def folder(spec, bench, where):
    path = spec / bench / where.replace(" ", "_").replace("=", "_")
    if not path.is_dir():
        raise PlotError(f"{path}: no such run")
    return path


def where_of(rows, row, **levels):
    """The where field of a row's run at tt with the given parameter levels."""
    for where in rows.get(row, {}):
        words = dict(word.split("=") for word in where.split()[1:])
        if where.split()[0] == "tt" and all(float(words.get(key, "nan")) == level for key, level in levels.items()):
            return where
    raise PlotError(f"no run of {row} at tt with {levels}")


def rejection(path):
    freq, vectors = read_wrdata(path, ["v(VIN)", "v(VOUT)", "v(xdut.xreg.pg)"])
    return freq, -20 * np.log10(np.abs(vectors["v(VOUT)"] / vectors["v(VIN)"]))


# drawing

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE, dpi=100)
    return figure, axes


def finish(figure, axes, title, name):
    for each in np.atleast_1d(axes):
        each.grid(True, which="both", linewidth=0.3)
        each.tick_params(labelsize=8)
    np.atleast_1d(axes)[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / name)
    plt.close(figure)
    print(f"doc/plots/{name}")


def psrr_plot(spec, corner, code):
    freq, on = rejection(spec / "trim" / corner / "ac_ff_on.txt")
    _, off = rejection(spec / "trim" / corner / "ac_ff_off.txt")
    figure, axes = new_figure()
    axes.semilogx(freq, on, label=f"feed-forward on, code {code}")
    axes.semilogx(freq, off, label="feed-forward off")
    axes.axhline(40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("rejection (dB)", fontsize=8)
    axes.legend(fontsize=8)
    finish(figure, axes, f"padripple supply rejection, {corner}, 10 mA, trimmed code, {NETLIST}", f"psrr_{corner}.png")


def code_plot(spec, codes):
    figure, axes = new_figure()
    for corner in CORNERS:
        found = read_search(spec / "trim" / corner)
        line, = axes.plot(list(found), list(found.values()), marker="o", markersize=3, label=f"{corner}, best {codes[corner]}")
        axes.plot(codes[corner], found[codes[corner]], marker="o", markersize=8, fillstyle="none", color=line.get_color())
    axes.axhline(40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(16))
    axes.set_xlabel("trim code (TRIM[3:0])", fontsize=8)
    axes.set_ylabel("rejection at 1 MHz (dB)", fontsize=8)
    axes.legend(fontsize=8)
    title = f"Trim search at 27 C and 1.8 V, tt, slow and fast process, 10 mA, {NETLIST}"
    finish(figure, axes, title, "psrr_codes.png")


def load_plot(rows, code):
    points = sorted(
        (float(dict(word.split("=") for word in where.split()[1:])["iload"]), value)
        for where, value in rows["psrr_1meg_load"].items()
    )
    if len(points) < 2:
        raise PlotError("psrr_1meg_load has fewer than two loads")
    loads, values = zip(*points)
    figure, axes = new_figure()
    axes.plot(np.array(loads) * 1e3, values, marker="o", markersize=3)
    axes.axhline(40, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("load current (mA)", fontsize=8)
    axes.set_ylabel("rejection at 1 MHz (dB)", fontsize=8)
    finish(figure, axes, f"padripple rejection at 1 MHz against load, tt, code {code}, {NETLIST}", "psrr_load_tt.png")


def loop_plot(spec, rows, code):
    figure, (gain_axes, phase_axes) = new_figure(2)
    for load, level in (("0 mA", 0.0), ("10 mA", 0.01)):
        path = folder(spec, "loop", where_of(rows, "phase_margin", iload=level)) / "loop.txt"
        freq, vectors = read_wrdata(path, ["loop_gain"])
        gain = vectors["loop_gain"]
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=load)
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=load)
    gain_axes.axhline(0, color="gray", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)", fontsize=8)
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    phase_axes.set_ylabel("phase (deg)", fontsize=8)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=8)
    gain_axes.legend(fontsize=8)
    finish(figure, (gain_axes, phase_axes), f"padripple loop gain, tt, 0 and 10 mA, code {code}, {NETLIST}", "loop_tt.png")


def load_step_plot(spec, rows, code):
    t, vectors = read_wrdata(folder(spec, "step", where_of(rows, "load_step_dip")) / "step.txt", ["v(VOUT)"])
    figure, axes = new_figure()
    axes.plot(t * 1e6, vectors["v(VOUT)"] * 1e3)
    axes.axvspan(20, 121, color="gray", alpha=0.12, linewidth=0)
    axes.set_xlabel("time (us), shaded while the load is 10 mA", fontsize=8)
    axes.set_ylabel("VOUT (mV)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    title = f"Load step 0.1 to 10 mA and back, 1 us edges, tt, code {code}, {NETLIST}"
    finish(figure, axes, title, "load_step_tt.png")


def line_step_plot(spec, rows, code):
    path = folder(spec, "line_step", where_of(rows, "line_step_peak")) / "line_step.txt"
    t, vectors = read_wrdata(path, ["v(VIN)", "v(VOUT)"])
    figure, axes = new_figure()
    axes.plot(t * 1e6, vectors["v(VOUT)"] * 1e3, label="VOUT")
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("VOUT (mV)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    supply = axes.twinx()
    supply.plot(t * 1e6, vectors["v(VIN)"], color="gray", linewidth=0.8, label="VIN")
    supply.set_ylabel("VIN (V)", fontsize=8)
    supply.tick_params(labelsize=8)
    title = f"Line step 1.62 to 1.98 V in 1 us and back, 10 mA, tt, code {code}, {NETLIST}"
    finish(figure, axes, title, "line_step_tt.png")


def startup_plot(spec, rows, code):
    path = folder(spec, "startup", where_of(rows, "startup_time")) / "startup.txt"
    t, vectors = read_wrdata(path, ["v(supply)", "v(VIN)", "v(VOUT)"])
    figure, (voltage, current) = new_figure(rows=2)
    voltage.plot(t * 1e6, vectors["v(VIN)"], color="gray", linewidth=0.8, label="VIN")
    voltage.plot(t * 1e6, vectors["v(VOUT)"], label="VOUT")
    voltage.set_ylabel("voltage (V)", fontsize=8)
    voltage.legend(fontsize=8)

    # supply current through the bench's 0.1 Ohm source resistance
    inrush = (vectors["v(supply)"] - vectors["v(VIN)"]) / SUPPLY_OHM
    current.plot(t * 1e6, inrush * 1e3, color="tab:red", linewidth=0.8)
    current.set_ylabel("VIN current (mA)", fontsize=8)
    current.set_xlabel("time (us)", fontsize=8)
    title = f"Start-up, VIN 0 to 1.8 V in 20 us, 120 Ohm (10 mA), soft start, tt, code {code}, {NETLIST}"
    finish(figure, (voltage, current), title, "startup_tt.png")


def noise_plot(spec, rows, code):
    for row in ("thermal_noise_wide", "thermal_noise_narrow"):
        ratio = rows[row][where_of(rows, row)]
        if not THERMAL_RANGE[0] <= ratio <= THERMAL_RANGE[1]:
            raise PlotError(f"{row} is {ratio:g}, so the kit's resistors do not make 4kTR and the noise curve is wrong")
    where = where_of(rows, "noise_band_ff_on")
    base = folder(spec, "noise", where)
    figure, axes = new_figure()
    for state in ("on", "off"):
        freq, vectors = read_wrdata(base / f"noise_ff_{state}.txt", ["onoise_spectrum"])
        total = rows[f"noise_band_ff_{state}"][where]
        label = f"feed-forward {state}, {total:.1f} uV from 10 Hz to 100 kHz"
        axes.loglog(freq, vectors["onoise_spectrum"] * 1e9, label=label, linestyle="-" if state == "on" else "--")

    # contributors, feed-forward on
    freq, vectors = read_noise_raw(base / "noise_contributors.raw")
    for label, density in noise_groups(vectors).items():
        axes.loglog(freq, density * 1e9, label=label, linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("output noise (nV/rtHz)", fontsize=8)
    axes.legend(fontsize=6)
    title = f"Output noise and contributors, .noise estimate, tt, 10 mA, code {code}, {NETLIST}"
    finish(figure, axes, title, "noise_tt.png")


def main():
    trim, _ = simulate(CONFIG, ["trim"], "sheet-plots-trim", CORNERS)
    codes = {corner: best_code(read_search(trim / "trim" / corner))[0] for corner in CORNERS}
    code = codes["tt"]
    at = f"code={code}"
    bench, bench_rows = simulate(CONFIG, ["loop", "step"], "sheet-plots-tt", at=at)
    _, resistor_rows = simulate(SHEET, ["resistor_noise"], "sheet-plots-resistor")
    sheet, sheet_rows = simulate(SHEET, ["load_psrr", "line_step", "startup", "noise"], "sheet-plots-datasheet", at=at)

    for corner in CORNERS:
        psrr_plot(trim, corner, codes[corner])
    code_plot(trim, codes)
    load_plot(sheet_rows, code)
    loop_plot(bench, bench_rows, code)
    load_step_plot(bench, bench_rows, code)
    line_step_plot(sheet, sheet_rows, code)
    startup_plot(sheet, sheet_rows, code)
    noise_plot(sheet, sheet_rows | resistor_rows, code)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, subprocess.CalledProcessError, OSError, KeyError) as err:
        print(f"make_plots.py: {err}", file=sys.stderr)
        sys.exit(1)
