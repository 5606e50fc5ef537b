"""Long records from padripple_model: rejection against frequency for every code, and over temperature."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure, model, model_fit  # noqa: E402

FREQUENCIES = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
TABLE_FREQUENCIES = (1e5, 1e6, 1e7)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)", re.M)
CODE = re.compile(r"^trim_code = (\d+)\s*$", re.M)


def read_run(folder):
    """Return (temperature, trimmed code, parameters) of one model bench run folder."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text()
    log = (folder / "command.log").read_text()
    temperature = TEMPERATURE.search(header)
    code = CODE.search(log)
    if not temperature or not code:
        raise measure.MeasureError(f"{folder}: no temperature in header.spice or no trim_code in command.log")
    return float(temperature[1]), int(code[1]), model_fit.read_params(folder / model.PARAMS_FILE)


def periods_at(freq):
    # Low frequencies run fewer periods so that no record runs past a few milliseconds
    return 4 if freq < 1e5 else model.PERIODS


def rejection(runner, folder, params_file, code, freq):
    out = Path(folder) / "record.txt"
    out.unlink(missing_ok=True)
    plusargs = model.model_plusargs(params_file, code, True, "sine", out.name, freq, periods_at(freq))
    model.run_tool(runner + plusargs, folder, "record.log")
    return model.sine_rejection_db(out, freq)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def hertz(freq):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if freq >= scale:
            return f"{freq / scale:g} {unit}"
    return f"{freq:g} Hz"


def write_doc(path, command, typical, by_code, by_temperature, plot_name):
    temperature, code, _ = typical
    code_rows = [[str(other)] + [f"{by_code[other][freq]:.1f}" for freq in TABLE_FREQUENCIES] for other in sorted(by_code)]
    temperature_rows = [
        [f"{temp:g}", str(trimmed), f"{values[1e6]:.1f}", f"{min(values.values()):.1f}"]
        for temp, trimmed, values in by_temperature
    ]
    text = f"""Model records
=============

These figures come from padripple_model (real numbers, Verilator), not from the transistors. The
model bench fits the model at the typical process with the extracted core, once for each
temperature below, and the model is then driven with a 10 mV sine on VIN at 10 mA. Rejection is
read by a Fourier sum over whole periods after 20 us of settling. At 27 C and 1.8 V the model
agrees with the transistors' 16-code search at 1 MHz (model bench, ``psrr_error_db``).

The model meets the transistors' rejection at 1 MHz by construction. The model bench also
compares it with the transistors at 100 kHz and 3 MHz, where nothing in the fit meets them, and
requires it within 3 dB there (``psrr_judged_error_db``). Figures further from 1 MHz are
estimates.

The records were made by ``make model-records``, which runs::

    {command}

and then ``python3 model/records.py``.

Rejection against frequency at {temperature:g} C for every code (dB, trimmed code {code}):

{table(["Code"] + [hertz(freq) for freq in TABLE_FREQUENCIES], code_rows)}

Rejection at the code trimmed at 27 C and 1.8 V, over temperature, with the model fitted at each
temperature (dB, worst over {hertz(FREQUENCIES[0])} to {hertz(FREQUENCIES[-1])}):

{table(["Temperature (C)", "Code", "1 MHz", "Worst"], temperature_rows)}

.. image:: plots/{plot_name}
"""
    Path(path).write_text(text)


def plot(path, by_code, code):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for other in sorted(by_code):
        values = [by_code[other][freq] for freq in FREQUENCIES]
        style = {"color": "black", "linewidth": 2.0, "label": f"code {other} (trimmed)"} if other == code else {"linewidth": 0.8}
        axes.semilogx(FREQUENCIES, values, **style)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.set_title("padripple_model, tt, 27 C, 10 mA, all 16 codes")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding the model bench's run folders")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model_records.rst")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "model_psrr_codes.png")
    options = parser.parse_args(arguments)

    folders = sorted(path.parent for path in options.runs.rglob(model.PARAMS_FILE))
    if not folders:
        print(f"records: no {model.PARAMS_FILE} under {options.runs}", file=sys.stderr)
        return 1
    try:
        runs = sorted(read_run(folder) for folder in folders)
        typical = next((run for run in runs if run[0] == 27.0), None)
        if typical is None:
            raise measure.MeasureError("no run at 27 C")
        work = options.runs / "records"
        work.mkdir(parents=True, exist_ok=True)
        runner = model.build_models(work)["verilator"]

        by_temperature = []
        for temperature, code, params in runs:
            params_file = work / f"params_{temperature:g}.txt"
            model_fit.write_params(params_file, params, f"padripple_model at tt, {temperature:g} C")
            values = {freq: rejection(runner, work, params_file.resolve(), code, freq) for freq in FREQUENCIES}
            by_temperature.append((temperature, code, values))
            print(f"{temperature:g} C, code {code}: " + ", ".join(f"{values[freq]:.1f}" for freq in FREQUENCIES), file=sys.stderr)

        params_file = (work / "params_27.txt").resolve()
        by_code = {}
        for code in measure.CODES:
            by_code[code] = {freq: rejection(runner, work, params_file, code, freq) for freq in FREQUENCIES}
            print(f"code {code}: " + ", ".join(f"{by_code[code][freq]:.1f}" for freq in FREQUENCIES), file=sys.stderr)
    except (model.SimulationError, measure.MeasureError, OSError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1

    write_doc(options.doc, options.command, typical, by_code, by_temperature, options.plot.name)
    plot(options.plot, by_code, typical[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
