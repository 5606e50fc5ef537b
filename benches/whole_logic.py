"""Whole-circuit bench with the start-up trim logic acting: trim_search runs in Icarus through d_cosim."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure  # noqa: E402
from benches.search import (  # noqa: E402
    LOAD_A,
    POWER_ON_CODE,
    RIPPLE_HZ,
    VOUT_RANGE,
    SimulationError,
    bench_deck,
    corner_from_environment,
    figure,
    run_ngspice,
    search_rejection,
)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
WRAPPER = ROOT / "benches" / "trim_cosim.sv"

PERIOD_S = 1.0 / RIPPLE_HZ
RIPPLE_V = 10e-3
RESET_S = (0.5e-6, 2e-6)
START_S = 10e-6
CLOCK_HZ = 16e6
SETTLE_SAMPLES = 3
SUM_SAMPLES = 2
# the bit-serial compare after each code's sums takes under one ripple period at 16 MHz
COMPARE_PERIODS = 1
# half the test ripple's word
INPUT_THRESHOLD = 1000
CODES = 16
MARGIN_S = 3e-6
PERIODS = 10

# Detector words: 5 uV and 10 nV of amplitude a count, so a 10 mV ripple reads 2000 counts, an
# output ripple 80 dB down reads 100 and one 52 dB down fills the word
VIN_LSB_V = 5e-6
VOUT_LSB_V = 10e-9
WORD_BITS = 12

# The output channel is amplified before it is integrated, to keep the integrators well above
# the simulator's absolute tolerances
OUTPUT_GAIN = 1e3
HIGH_PASS_S = 1e-6
INTEGRATOR_F = 1e-9

OPTIONS = ".options reltol=1e-4 vntol=1e-9 abstol=1e-12"
OUTPUT = "tran.txt"
PROBES = ["v(VIN)", "v(VOUT)", "v(TRIM3)", "v(TRIM2)", "v(TRIM1)", "v(TRIM0)", "v(done_pin)", "v(fallback_pin)"]


@dataclass(frozen=True)
class Schedule:
    """Times of the run, from the search's counts."""

    search_s: float
    done_by_s: float
    window_start_s: float
    stop_s: float


def schedule(settle=SETTLE_SAMPLES, samples=SUM_SAMPLES):
    search = CODES * (settle + samples + COMPARE_PERIODS) * PERIOD_S
    done_by = START_S + search + 2 * PERIOD_S
    window_start = math.ceil((done_by + MARGIN_S) / PERIOD_S) * PERIOD_S
    return Schedule(search, done_by, window_start, window_start + PERIODS * PERIOD_S)


# Detector

def bit_lines(channel, lsb):
    """Quantise the channel's amplitude into a 12-bit word, one node a bit, MSB first."""
    lines = [f"b_{channel}_word {channel}_word 0 v = min({2 ** WORD_BITS - 1}, floor(v({channel}_amp) / {lsb:g}))"]
    nodes = []
    for bit in reversed(range(WORD_BITS)):
        lines.append(
            f"b_{channel}_bit{bit} {channel}_bit{bit} 0 "
            f"v = floor(v({channel}_word) / {2 ** bit}) - 2 * floor(v({channel}_word) / {2 ** (bit + 1)})"
        )
        nodes.append(f"{channel}_bit{bit}")
    return lines, nodes


def integrator_lines(channel):
    """Two pairs of integrators, I and Q, that take turns over whole ripple periods."""
    gain = 2.0 * INTEGRATOR_F / PERIOD_S
    lines = []
    for phase, gate in (("a", "v(gate_a)"), ("b", "(1 - v(gate_a))")):
        for quadrature, reference in (("i", "v(ref_sin)"), ("q", "v(ref_cos)")):
            node = f"{channel}_{phase}{quadrature}"
            lines += [
                f"b_{node} 0 {node} i = {gain:g} * {gate} * v({channel}_hp) * {reference}",
                f"c_{node} {node} 0 {INTEGRATOR_F:g}",
                f"s_{node} {node} 0 reset_{phase} 0 detector_reset",
            ]
    # Each pair is read while the other integrates
    lines.append(
        f"b_{channel}_amp {channel}_amp 0 v = v(gate_a) > 0.5 ? "
        f"sqrt(v({channel}_bi) ** 2 + v({channel}_bq) ** 2) : sqrt(v({channel}_ai) ** 2 + v({channel}_aq) ** 2)"
    )
    return lines


def high_pass_lines(channel, gain):
    """Two first-order high-pass stages, so that a linear drift of VOUT after a code change reads as
    nothing over a window, where one stage leaves an offset that a window of sin turns into signal."""
    lines = [f"b_{channel}_copy {channel}_copy 0 v = v({channel.upper()})"]
    stage_in = f"{channel}_copy"
    for stage, (scale, out) in enumerate(((gain, f"{channel}_hp1"), (1.0, f"{channel}_hp")), start=1):
        low = f"{channel}_low{stage}"
        lines += [
            f"r_{low} {stage_in} {low} {HIGH_PASS_S / INTEGRATOR_F:g}",
            f"c_{low} {low} 0 {INTEGRATOR_F:g}",
            f"b_{out} {out} 0 v = {scale:g} * (v({stage_in}) - v({low}))",
        ]
        stage_in = out
    return lines


def detector_lines():
    """Behavioural synchronous detector of the testbench, outside the IP."""
    period = PERIOD_S
    lines = [
        "* synchronous detector",
        f"v_ref_sin ref_sin 0 sin(0 1 {RIPPLE_HZ:g})",
        f"v_ref_cos ref_cos 0 sin(0 1 {RIPPLE_HZ:g} 0 0 90)",
        f"v_gate_a gate_a 0 pulse(0 1 0 1n 1n {period - 1e-9:g} {2 * period:g})",
        f"v_reset_a reset_a 0 pulse(0 1 {2 * period - 80e-9:g} 1n 1n 40n {2 * period:g})",
        f"v_reset_b reset_b 0 pulse(0 1 {period - 80e-9:g} 1n 1n 40n {2 * period:g})",
        ".model detector_reset sw vt=0.5 vh=0 ron=1 roff=1e15",
        "",
        "* high-pass copies of VIN and VOUT, the same on both channels",
        *high_pass_lines("vin", 1.0),
        *high_pass_lines("vout", OUTPUT_GAIN),
        "",
    ]
    lines += integrator_lines("vin") + integrator_lines("vout")
    vin_bits, vin_nodes = bit_lines("vin", VIN_LSB_V)
    vout_bits, vout_nodes = bit_lines("vout", VOUT_LSB_V * OUTPUT_GAIN)
    lines += ["", "* amplitude words"] + vin_bits + vout_bits
    return lines, vin_nodes, vout_nodes


# Logic

def logic_lines(vin_nodes, vout_nodes, vvp):
    """Return the lines of the clock, reset, start and sample strobe into trim_search, and of its outputs.

    The second list holds the pin resistors, which take the place of the bench's tied pins.
    """
    clock_period = 1.0 / CLOCK_HZ
    low, high = RESET_S
    analog_in = ["clock", "reset_n", "start", "sample_valid"] + vin_nodes + vout_nodes
    digital_in = [f"d_{node}" for node in analog_in]
    outputs = ["d_trim3", "d_trim2", "d_trim1", "d_trim0", "d_done", "d_fallback"]
    drives = ["trim3_drive", "trim2_drive", "trim1_drive", "trim0_drive", "done_pin", "fallback_pin"]
    lines = [
        "* logic inputs",
        f"v_clock clock 0 pulse(0 1 {clock_period / 2:g} 1n 1n {clock_period / 2 - 1e-9:g} {clock_period:g})",
        f"v_reset_n reset_n 0 pwl(0 1 {low:g} 1 {low + 1e-9:g} 0 {high:g} 0 {high + 1e-9:g} 1)",
        f"v_start start 0 pwl(0 0 {START_S:g} 0 {START_S + 1e-9:g} 1)",
        # one rising clock edge a ripple period, just under 100 ns after the words change
        f"v_sample_valid sample_valid 0 pulse(0 1 50n 1n 1n {clock_period - 1e-9:g} {PERIOD_S:g})",
        f"a_inputs [{' '.join(analog_in)}] [{' '.join(digital_in)}] logic_in",
        ".model logic_in adc_bridge in_low=0.5 in_high=0.5",
        "",
        "* trim_search",
        f"a_search [{' '.join(digital_in)}] [{' '.join(outputs)}] trim_logic",
        f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f"a_outputs [{' '.join(outputs)}] [{' '.join(drives)}] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        "",
    ]
    pins = ["* trim pins from the logic through 1 kOhm, feed-forward enabled"]
    pins += [f"r_trim{bit} trim{bit}_drive TRIM{bit} 1k" for bit in range(4)]
    pins += ["rup_ff_en supply FF_EN 1k"]
    return lines, pins


def build_logic(folder, settle=SETTLE_SAMPLES, samples=SUM_SAMPLES):
    """Compile trim_search in its wrapper with Icarus and return the vvp file's path."""
    for source in (RTL, WRAPPER):
        if not source.is_file():
            raise SimulationError(f"{source}: no such file")
    timescale = folder / "timescale.v"
    timescale.write_text("`timescale 1ns/1ps\n")
    vvp = folder / "trim_cosim.vvp"
    vvp.unlink(missing_ok=True)
    command = [
        "iverilog", "-g2012", "-s", "trim_cosim",
        f"-Ptrim_cosim.SETTLE_SAMPLES={settle}", f"-Ptrim_cosim.SUM_SAMPLES={samples}",
        f"-Ptrim_cosim.INPUT_THRESHOLD={INPUT_THRESHOLD}",
        "-o", str(vvp), str(timescale), str(RTL), str(WRAPPER),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as err:
        raise SimulationError(f"cannot start iverilog: {err}") from None
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        raise SimulationError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[:200]}")
    return vvp


# Deck

def transient_deck(corner, vvp, times):
    supply = "\n".join(
        [
            # The run starts from the regulating operating point rather than a supply ramp: the
            # soft start would add 130 us before the search, and the whole bench covers start-up.
            "vsupply supply ripple dc {vdd}",
            f"vripple ripple 0 sin(0 {RIPPLE_V:g} {RIPPLE_HZ:g})",
        ]
    )
    load = f"rload VOUT VSS {1.2 / LOAD_A:g}"
    detector, vin_nodes, vout_nodes = detector_lines()
    logic, pins = logic_lines(vin_nodes, vout_nodes, vvp.name)
    extra = "\n".join(["", *detector, "", *logic, "", OPTIONS, ""])
    control = f"tran 1n {times.stop_s:g} 0 2n\nwrdata {OUTPUT} {' '.join(PROBES)}"
    return bench_deck(
        corner,
        f"padripple regulating from its operating point with trim_search acting, corner {corner.name}",
        supply,
        load,
        POWER_ON_CODE,
        True,
        control,
        extra,
        pins="\n".join(pins),
    )


def read_code(levels, vdd):
    """Return the code on TRIM3..TRIM0 from their voltages, refusing a level between the rails."""
    code = 0
    for level in levels:
        fraction = level / vdd
        if 0.1 < fraction < 0.9:
            raise measure.MeasureError(f"a trim pin sits at {level:.3g} V, between the rails")
        code = 2 * code + (1 if fraction >= 0.9 else 0)
    return code


def logic_figures(t, vectors, vdd, times, ac_rejection):
    """Return the figures of the run: the code the logic chose and the rejection after the search."""
    vout = vectors["v(VOUT)"]
    final = measure.time_mean(t, vout, times.window_start_s, times.stop_s)
    low, high = VOUT_RANGE
    if not low <= final <= high:
        raise measure.MeasureError(f"VOUT ends at {final:.4g} V, so padripple is not regulating")

    done_at = measure.first_crossing(t, vectors["v(done_pin)"], vdd / 2)
    if done_at > times.window_start_s:
        raise measure.MeasureError(f"done rises at {done_at * 1e6:.3g} us, inside the fit window")
    code = read_code([vectors[f"v(TRIM{bit})"][-1] for bit in (3, 2, 1, 0)], vdd)
    fallback = vectors["v(fallback_pin)"][-1] > vdd / 2

    ripple_in, _, _ = measure.fourier(t, vectors["v(VIN)"], RIPPLE_HZ, times.window_start_s, PERIODS)
    ripple_out, _, _ = measure.fourier(t, vout, RIPPLE_HZ, times.window_start_s, PERIODS)
    rejection = measure.rejection_db(ripple_in, ripple_out)

    ac_code, _ = measure.best_code(ac_rejection)
    ac_best = ac_rejection[ac_code]
    return {
        "logic_code": code,
        "ac_code": ac_code,
        "logic_fallback": int(fallback),
        "done_us": done_at * 1e6,
        "rejection_db": rejection,
        "ac_rejection_db": ac_best,
        "search_loss_db": ac_best - rejection,
    }


def note(text):
    print(text, file=sys.stderr)


def main():
    try:
        corner = corner_from_environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd) or vdd <= 0:
            raise SimulationError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}")
        times = schedule()
        _, _, ac_rejection = search_rejection(corner, note, at_corner=True)
        vvp = build_logic(corner.directory)
        run_ngspice(corner, "transient", transient_deck(corner, vvp, times), [OUTPUT])
        # trim_search's events can write one time point twice
        t, vectors = measure.read_wrdata(corner.directory / OUTPUT, PROBES, repeated_times=True)
        figures = logic_figures(t, vectors, vdd, times, ac_rejection)
        lines = [figure(name, value) for name, value in figures.items()]
    except (SimulationError, measure.MeasureError) as err:
        note(f"whole_logic: {err}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
