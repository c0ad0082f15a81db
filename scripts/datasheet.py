#!/usr/bin/env python3
"""Plots of the datasheet from the records of one sign-off run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model.loop_studies import sndr_curve  # noqa: E402
from model.codes import (BITS, LOOP_STATES, THERMOMETER, code_volts, codes_from_thermometer,  # noqa: E402
                         codes_from_waves, read_echoed, read_record)
from model.settling import period_means  # noqa: E402

CLOCK_HZ = 2.56e6
PERIOD = 1 / CLOCK_HZ
# The tone row records the modulator's retiming latches; `make tone-exact` records DOUT of the whole macro.
TONE_RECORDS = {"tone": (THERMOMETER, codes_from_thermometer, 9.1796875e-6),
                "tone_exact": (BITS, codes_from_waves, 16.8203125e-6)}
TONE_COUNT = 2560
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.0, 3.4)
AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)


def spectrum_dbfs(volts):
    """Spectrum of a coherent record with a Hann window, in dB against a full-scale sine."""
    volts = np.asarray(volts, dtype=float)
    window = np.hanning(volts.size)
    amplitude = 2 * np.abs(np.fft.rfft((volts - volts.mean()) * window)) / window.sum()
    frequency = np.fft.rfftfreq(volts.size, PERIOD)
    return frequency[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / loop.FULL_SCALE)


def model_figures(run, corner="tt"):
    """Block figures of the model bench at the corner without mismatch. The sign-off runs the model bench
    at mismatch seeds only, so they come from the mean-code bench, which measures them once a corner and
    names the file in each run folder's blocks_shared.txt; a model run without mismatch is taken first."""
    path = run / "spec" / "model" / corner / "figures.json"
    if path.is_file():
        return json.loads(path.read_text())
    notes = sorted((run / "spec" / "dc").glob(f"{corner}_vin_fs_*/blocks_shared.txt"))
    if not notes:
        raise SystemExit(f"{run}: no block figures at {corner}, neither {path} nor a dc run's blocks_shared.txt")
    line = notes[0].read_text().strip()
    shared = Path(line.split()[-1])
    if not line.startswith("block figures") or shared.name != "figures.json" or not shared.is_file():
        raise SystemExit(f"{notes[0]}: cannot read the block figures it names: {line!r}")
    return json.loads(shared.read_text())


def tone_spectrum(folder, bench, vdd=1.8):
    bits, reader, first_edge = TONE_RECORDS[bench]
    time, waves = read_record(folder / "record.txt", bits + LOOP_STATES)
    codes = reader(time, waves, vdd, first_edge, PERIOD, TONE_COUNT)
    return spectrum_dbfs(code_volts(codes))


def bench_sndr_db(folder):
    """The SNDR that the tone bench's post-processing printed for this record."""
    values = read_echoed(folder / "post.log", ("sndr_db",))
    return float(values["sndr_db"])


def plot_spectra(run, label, output, exact=None, exact_label="", with_ci_tone=True):
    """Model and transistor spectra of the same 2560-code record; the legend gives each one's SNDR, which is
    also printed. The model runs twice on the tt block figures: with its comparator and input noise, and
    without them, as the transistor records are noise-free."""
    figures = model_figures(run)
    model = loop.from_blocks(figures)
    settle = loop.SETTLE_CODES
    result = loop.simulate(model, loop.tone_input(model, -6.0, settle + TONE_COUNT + 1), seed=1)
    model_frequency, model_db = spectrum_dbfs(code_volts(result.codes[settle:settle + TONE_COUNT]))
    periods = TONE_COUNT * loop.TONE_HZ / figures["clock_hz"]
    model_sndr = loop.tone_record(model, -6.0, seed=1, periods=periods)["sndr_db"]
    quiet = loop.from_blocks(dict(figures, comparator_noise_v=0.0, input_noise_v=0.0, dac_common_noise=0.0))
    quiet_sndr = loop.tone_record(quiet, -6.0, seed=1, periods=periods)["sndr_db"]
    print(f"model, tt block figures, 2560 codes: {model_sndr:.2f} dB with its noise, {quiet_sndr:.2f} dB without")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(model_frequency, model_db, color="tab:orange", linewidth=0.8,
                  label=f"model, tt block figures: {model_sndr:.2f} dB ({quiet_sndr:.2f} dB noise-free)")
    tones = []
    if with_ci_tone:
        tones.append(("tone", run / "spec" / "tone" / "tt", "tab:blue", "transistors, tt, tone row"))
    if exact is not None:
        tones.append(("tone_exact", exact / "spec" / "tone_exact" / "tt", "tab:green",
                      f"transistors, tt, whole macro ({exact_label})"))
    for bench, folder, colour, name in tones:
        frequency, transistors = tone_spectrum(folder, bench)
        sndr = bench_sndr_db(folder)
        print(f"{name}: {sndr:.2f} dB")
        axes.semilogx(frequency, transistors, color=colour, linewidth=0.8, label=f"{name}: {sndr:.2f} dB")
    axes.axvline(10e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann window)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"-6 dBFS 1 kHz, 2560 codes, SNDR 0.5 Hz to 10 kHz ({label})", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, output)


def plot_sndr_curve(run, label, output):
    model = loop.from_blocks(model_figures(run))
    curve = sndr_curve(model, AMPLITUDES_DBFS, seed=1)
    levels = [row[0] for row in curve]
    sndr = [row[1] for row in curve]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, sndr, marker="o", markersize=3)
    axes.axhline(68, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input (dBFS), 1 kHz")
    axes.set_ylabel("SNDR 0.5 Hz to 10 kHz (dB)")
    axes.set_title(f"Model, tt block figures ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_wakeup(run, label, output):
    time, waves = read_record(run / "spec" / "wakeup" / "tt" / "wake.txt", ("dv", "idac"))
    ends, means = period_means(time, waves["idac"], 1e-6, PERIOD)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e6 * (ends - 1e-6), 1e6 * means, drawstyle="steps-pre", label="DAC full-scale current, period mean")
    axes.set_xlabel("time from PD falling (us)")
    axes.set_ylabel("current (uA)")
    other = axes.twinx()
    other.plot(1e6 * (time - 1e-6), waves["dv"], color="tab:red", linewidth=0.8, label="DV")
    other.set_ylabel("DV (V)")
    axes.set_xlim(-1, 30)
    axes.set_title(f"Wake-up at tt, transistors ({label})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    lines = axes.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="center right")
    save(figure, output)


def plot_dac_units(run, label, output):
    names = ["dev_pct"] + [f"dev{unit}_pct" for unit in range(2, 8)]
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        logs = sorted((run / "spec" / "dac").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise SystemExit(f"no dac runs at {corner} in {run}")
        errors = np.array([[read_echoed(log, (name,))[name] for name in names] for log in logs])
        units = np.arange(1, 8) + offset
        axes.plot(np.tile(units, (errors.shape[0], 1)).ravel(), errors.ravel(), ".", markersize=3,
                  label=f"{corner}, {errors.shape[0]} seeds")
    axes.set_xlabel("unit")
    axes.set_ylabel("√(7/6) × error against the mean (%)")
    axes.set_title(f"DAC unit errors, extracted array ({label})", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hoamod"), help="signoff's run folder")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--exact", type=Path, help="run folder of `make tone-exact`, drawn on the spectra too")
    parser.add_argument("--exact-label", default="", help="that run, as the plot names it")
    parser.add_argument("--without-ci-tone", action="store_true",
                        help="leave out the tone of the sign-off run, for a run whose tone gave no record")
    arguments = parser.parse_args()
    if arguments.without_ci_tone and arguments.exact is None:
        parser.error("--without-ci-tone needs --exact, or the spectra would hold the model alone")
    plot_spectra(arguments.run, arguments.label, arguments.out / "spectrum.png", arguments.exact, arguments.exact_label,
                 not arguments.without_ci_tone)
    plot_sndr_curve(arguments.run, arguments.label, arguments.out / "sndr_amplitude.png")
    plot_wakeup(arguments.run, arguments.label, arguments.out / "wakeup.png")
    plot_dac_units(arguments.run, arguments.label, arguments.out / "dac_units.png")


if __name__ == "__main__":
    main()
