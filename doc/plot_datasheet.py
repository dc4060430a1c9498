#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_datasheet.py: datasheet curves from a sign-off run
# ------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import datasheet_tables  # noqa: E402
import bands  # noqa: E402
import datafile  # noqa: E402
import function_irr  # noqa: E402
import harmonics  # noqa: E402
import nodal_montecarlo  # noqa: E402
import powerdown  # noqa: E402
import settling  # noqa: E402
import superposition  # noqa: E402
import thd  # noqa: E402
from datafile import MeasureError  # noqa: E402
from superposition import gain_db, read_ac_pair, rejection_db, sequences  # noqa: E402

SIZE    = (6.4, 4.0)
DPI     = 100
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
SAMPLES = 30

# band: bench, judged span, mismatch spot, file suffix
BANDS   = {
    1: ("ac",  bands.BANDS[1].edges, bands.BANDS[1].spot, ""),
    2: ("ac2", bands.BANDS[2].edges, bands.BANDS[2].spot, "_band2"),
}


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"wrote {path}")


def folder_of(run, bench, corner):
    folder = run / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: not found")
    return folder


def source(run, bench, corner="tt"):
    return datasheet_tables.core_source(run, bench, corner)


# ------------------------------------------------------------------
# Image rejection and passband gain
# ------------------------------------------------------------------

def worse_rejection(folder):
    frequency, t11, t21, t12, t22 = read_ac_pair(folder, sweep=superposition.SWEEP)
    wanted, image = sequences(t11, t21, t12, t22)
    return frequency, np.minimum(rejection_db(wanted[0], image[0]), rejection_db(wanted[1], image[1])), wanted


def plot_rejection(run, label, out, band=1):
    bench, limits, spot, name = BANDS[band]
    fig, axes = figure()
    for sample in range(1, SAMPLES + 1):
        frequency, irr, _ = worse_rejection(folder_of(run, bench, f"tt_sample_{sample}"))
        axes.semilogx(frequency / 1e6, irr, color="0.7", linewidth=0.6,
                      label=f"tt, {SAMPLES} mismatch samples" if sample == 1 else None)
    for corner in CORNERS:
        frequency, irr, _ = worse_rejection(folder_of(run, bench, corner))
        axes.semilogx(frequency / 1e6, irr, color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.plot([limits[0] / 1e6, limits[1] / 1e6], [32, 32], color="tab:green", linewidth=2, label="limit, 32 dB")
    axes.plot([spot / 1e6], [28], marker="v", color="tab:green", linestyle="none", label="mismatch limit, 28 dB")
    axes.set_xlim(1, 40)
    axes.set_ylim(0, 100)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Image rejection, worse port (dB)")
    axes.set_title(f"Image rejection, band {band}, {label}, {source(run, bench)}", fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    save(fig, out / f"datasheet_irr{name}.png")


def plot_gain(run, label, out, band=1):
    bench, limits, _, name = BANDS[band]
    fig, axes = figure()
    for corner in CORNERS:
        frequency, _, wanted = worse_rejection(folder_of(run, bench, corner))
        axes.semilogx(frequency / 1e6, gain_db(wanted[0]), color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}")
        axes.semilogx(frequency / 1e6, gain_db(wanted[1]), color=COLOURS[corner], linewidth=0.8, linestyle="--")
    span = [limits[0] / 1e6, limits[1] / 1e6]
    for level in (-3, 3):
        axes.plot(span, [level, level], color="tab:green", linewidth=2,
                  label=f"limits, {span[0]:.0f} to {span[1]:.0f} MHz" if level == 3 else None)
    if band == 1:
        for level in (-0.5, 2):
            axes.plot(span, [level, level], color="tab:green", linewidth=1,
                      linestyle=":", label="own rows, -0.5 and +2 dB" if level == 2 else None)
    axes.set_xlim(1, 40)
    axes.set_ylim(-6, 4)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Passband gain (dB)")
    axes.set_title(f"Passband gain, band {band}, port 1 solid, port 2 dashed, {label}, {source(run, bench)}",
                   fontsize=9)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    save(fig, out / f"datasheet_gain{name}.png")


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

# As the noise bench's post script: onoise of port k over abs(Tkk)
def plot_noise(run, label, out):
    folder = folder_of(run, "noise", "tt")
    frequency, t11, t21, t12, t22 = read_ac_pair(folder)
    fig, axes = figure()
    for port, direct in ((1, t11), (2, t22)):
        table = datafile.read_table(folder / f"noise_port{port}.dat", min_rows=2)
        points = datafile.increasing_scale(table, "frequency")
        density = table.real("onoise_spectrum")
        if not np.all(density > 0):
            raise MeasureError(f"{table.path}: output noise is not positive everywhere")
        if points[0] < frequency[0] * (1 - 1e-6) or points[-1] > frequency[-1] * (1 + 1e-6):
            raise MeasureError(f"{table.path}: noise sweep reaches beyond the AC sweep of the same run")
        gain = np.interp(np.log(points), np.log(frequency), np.abs(direct))
        axes.semilogx(points / 1e6, 1e9 * density / gain, linewidth=1.2 if port == 1 else 0.8,
                      linestyle="-" if port == 1 else "--", color="black", label=f"port {port}")
    axes.plot([10], [40], marker="v", color="tab:green", linestyle="none", label="limit at 10 MHz, 40 nV/rtHz")
    axes.plot([10], [30], marker="v", color="tab:green", fillstyle="none", linestyle="none",
              label="own row at 10 MHz, 30 nV/rtHz")
    axes.set_xlim(1, 40)
    axes.set_ylim(0, 60)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.set_title(f"Noise from .noise, onoise over abs(Tkk), tt, {label}, {source(run, 'noise')}", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_noise.png")


# ------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------

def plot_thd(run, label, out):
    folder = folder_of(run, "thd", "tt")
    table = datafile.read_table(folder / "thd.dat", min_rows=2)
    time = datafile.increasing_scale(table, "time")
    window = harmonics.last_periods(time, thd.FREQUENCY, thd.PERIODS, thd.HIGHEST, table.path)
    orders = np.arange(2, thd.HIGHEST + 1)
    fig, axes = figure()
    for offset, name in ((-0.18, "out_i"), (0.18, "out_q")):
        values = table.real(name)[window]
        spectrum = np.abs(harmonics.phasors(time[window], values, thd.FREQUENCY, thd.HIGHEST))
        total = thd.thd_dbc(time[window], values, thd.FREQUENCY, name)
        level = 20 * np.log10(spectrum[2:] / spectrum[1])
        axes.bar(orders + offset, level + 140, bottom=-140, width=0.34, label=f"{name}, THD {total:.1f} dBc")
    axes.axhline(-45, color="tab:green", linewidth=2, label="THD limit, -45 dBc")
    axes.set_xticks(orders)
    axes.set_ylim(-140, -20)
    axes.set_xlabel("Harmonic of 10 MHz")
    axes.set_ylabel("Level against the fundamental (dBc)")
    axes.set_title(f"Harmonics at 400 mVppd, last {thd.PERIODS} periods, tt, {label}, {source(run, 'thd')}",
                   fontsize=9)
    axes.legend(fontsize=7)
    save(fig, out / "datasheet_thd.png")


# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------

# The core current is read as the voltage across the core resistor Rb,
# against its value in the deck's operating point.
def plot_startup(run, label, out):
    fig, axes = figure()
    for corner in CORNERS:
        folder = folder_of(run, "startup", corner)
        op_table = settling.operating_point(folder)
        table = datafile.read_table(folder / "startup_run1.dat", min_rows=3)
        time = datafile.increasing_scale(table, "time")
        running = float(op_table.real("core")[0])
        if not running > 0:
            raise MeasureError(f"{op_table.path}: core voltage {running:.3g} V in the operating point")
        start = settling.supply_start(time, table.real("vdd"), table.path)
        delay = settling.startup_time(table, op_table)
        axes.plot(1e6 * (time - start), 100 * table.real("core") / running, color=COLOURS[corner],
                  linewidth=1.0, label=f"{corner}, {1e6 * delay:.2f} us")
    axes.axhspan(98, 102, color="tab:green", alpha=0.2, label="2 % of the running value")
    axes.axvline(2, color="tab:green", linewidth=2, label="limit, 2 us")
    axes.set_xlim(-0.2, 3)
    axes.set_ylim(0, 120)
    axes.set_xlabel("Time from 90 % of vdd (us)")
    axes.set_ylabel("Core current against its running value (%)")
    axes.set_title(f"Bias start-up, 100 ns supply ramp from 0 V, {label}, {source(run, 'startup')}", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, out / "datasheet_startup.png")


# ------------------------------------------------------------------
# Wake-up from power-down
# ------------------------------------------------------------------

# Each signal against its value in the bench's operating point with pd
# low, from the moment pd falls through half the supply
def plot_wake(run, label, out):
    fig, axes = figure()
    for corner in CORNERS:
        folder = folder_of(run, "powerdown", corner)
        op_table = settling.operating_point(folder, "powerdown_op.dat")
        table = datafile.read_table(folder / "powerdown_port1.dat", min_rows=3)
        time = datafile.increasing_scale(table, "time")
        _, moment = powerdown.release(time, table.real("vdd"), table.real("pd"), table.path)
        figures = datasheet_tables.read_figures(folder / "post.log", {"wake_us"})
        if "wake_us" not in figures:
            raise MeasureError(f"{folder / 'post.log'}: no wake_us")
        for name, style, width in (("core", "-", 1.0), ("out_i_cm", "--", 0.8)):
            running = settling.band_target(op_table, name)
            axes.plot(1e6 * (time - moment), 100 * table.real(name) / running, color=COLOURS[corner],
                      linestyle=style, linewidth=width,
                      label=f"{corner}, {figures['wake_us']:.2f} us" if name == "core" else None)
    axes.axhspan(98, 102, color="tab:green", alpha=0.2, label="2 % of the running value")
    axes.axvline(2, color="tab:green", linewidth=2, label="limit, 2 us")
    axes.set_xlim(-0.2, 2.5)
    axes.set_ylim(0, 160)
    axes.set_xlabel("Time from pd falling through vdd / 2 (us)")
    axes.set_ylabel("Against the running value (%)")
    axes.set_title(f"Wake-up, core solid, out_i common mode dashed, {label}, "
                   f"{source(run, 'powerdown')}", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, out / "datasheet_wake.png")


# Port 1's tone at out_i across the pd edge, the two windows that the
# bench judges and the running amplitude of the same tone from the
# bench's AC run with pd low. Times are from pd falling through half
# the supply, as the bench takes them.
def wake_signal(folder):
    table = datafile.read_table(folder / "powerdown_port1.dat", min_rows=3)
    time = datafile.increasing_scale(table, "time")
    _, moment = powerdown.release(time, table.real("vdd"), table.real("pd"), table.path)
    step = harmonics.uniform_step(time, table.path)

    windows = []
    for after in (powerdown.EARLY, powerdown.JUDGED):
        end = moment + after
        if end > time[-1] + 0.5 * step:
            raise MeasureError(f"{table.path}: run ends at {1e6 * time[-1]:.4g} us, "
                               f"before the window that ends at {1e6 * end:.4g} us")
        count = int(np.searchsorted(time, end + 0.5 * step))
        window = harmonics.last_periods(time[:count], powerdown.FREQUENCY, powerdown.PERIODS,
                                        function_irr.HIGHEST, table.path)
        tones = {name: harmonics.phasors(time[window], table.real(name)[window], powerdown.FREQUENCY,
                                         function_irr.HIGHEST)[1] for name in ("src", "out_i")}
        if not abs(tones["src"]) > 0:
            raise MeasureError(f"{table.path}: src has no tone in the window ending {1e6 * after:.3g} us after pd falls")
        windows.append({"after": after, "begin": time[window.start] - moment, "end": time[window.stop - 1] - moment,
                        "source": abs(tones["src"]), "amplitude": abs(tones["out_i"])})

    frequency, t11, _, _, _ = superposition.read_ac_pair(folder, sweep=(powerdown.FREQUENCY, powerdown.FREQUENCY),
                                                         prefix="powerdown_ac")
    transfer = abs(superposition.resample(frequency, np.array([powerdown.FREQUENCY]), t11)[0][0])
    if not transfer > 0:
        raise MeasureError(f"{folder / 'powerdown_ac_port1.dat'}: out_i carries nothing at "
                           f"{powerdown.FREQUENCY / 1e6:g} MHz with pd low")
    return {
        "time": time - moment,
        "out_i": table.real("out_i"),
        "windows": windows,
        "running": transfer * windows[-1]["source"],
    }


def plot_wake_signal(run, label, out, corner="slow_cold"):
    signal = wake_signal(folder_of(run, "powerdown", corner))
    shown = (signal["time"] >= -0.2e-6) & (signal["time"] <= 2.2e-6)
    fig, axes = figure()
    axes.plot(1e6 * signal["time"][shown], 1e3 * signal["out_i"][shown], color="black", linewidth=0.5,
              label="out_i, port 1 driven")
    running = 1e3 * signal["running"]
    axes.axhline(running, color="tab:blue", linewidth=1.0, linestyle="--",
                 label=f"running amplitude from the AC run, {running:.1f} mV")
    axes.axhline(-running, color="tab:blue", linewidth=1.0, linestyle="--")
    for window, colour in zip(signal["windows"], ("tab:orange", "tab:green")):
        axes.axvspan(1e6 * window["begin"], 1e6 * window["end"], color=colour, alpha=0.2,
                     label=f"{powerdown.PERIODS} periods ending {1e6 * window['after']:.0f} us after pd falls, "
                           f"fitted {1e3 * window['amplitude']:.1f} mV")
    axes.set_xlim(-0.2, 2.2)
    axes.set_ylim(-1.6 * running, 2.6 * running)
    axes.set_xlabel("Time from pd falling through vdd / 2 (us)")
    axes.set_ylabel("out_i, differential (mV)")
    axes.set_title(f"10 MHz tone across the pd edge, {corner}, {label}, {source(run, 'powerdown', corner)}",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    save(fig, out / "datasheet_wake_signal.png")


# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

def plot_mismatch(run, label, out, rcpf_run=None):
    values = datasheet_tables.read_values(run)
    whole = np.array([row["value"] for row in values
                      if row["row"] == "irr_mismatch" and datasheet_tables.SAMPLE.match(row["where"])])
    if len(whole) != SAMPLES:
        raise MeasureError(f"{run / 'values.csv'}: {len(whole)} samples of irr_mismatch, {SAMPLES} expected")
    result = nodal_montecarlo.run()
    bins = np.arange(50, 72, 0.5)
    fig, axes = figure()
    axes.hist(result["irr_db"], bins=bins, density=True, color="0.75",
              label=f"nodal, RCPF alone, {result['samples']} samples")
    if rcpf_run is not None:
        rcpf = datasheet_tables.sample_values(datasheet_tables.run_folder(rcpf_run), "irr_rcpf_mismatch")
        axes.hist(rcpf, bins=bins, density=True, histtype="step", color="tab:blue", linewidth=1.2,
                  label=f"ngspice, RCPF schematic alone, {len(rcpf)} samples")
    axes.hist(whole, bins=bins, density=True, histtype="step", color="black", linewidth=1.5,
              label=f"ngspice, whole filter, {label}, {len(whole)} samples")
    axes.axvline(28, color="tab:green", linewidth=2, label="limit, 28 dB")
    axes.set_xlim(26, 72)
    axes.set_xlabel("Image rejection at 10 MHz, worse port (dB)")
    axes.set_ylabel("Density (1/dB)")
    axes.set_title(f"Mismatch at tt, whole filter with {source(run, 'ac', 'tt_sample_1')}, "
                   "nodal RCPF schematic", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    save(fig, out / "datasheet_mismatch.png")


def measure(argv):
    parser = datafile.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("run", help="sign-off run folder holding values.csv")
    parser.add_argument("--rcpf-mismatch-run")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    run = datasheet_tables.run_folder(options.run)
    label = datasheet_tables.run_label(run)[0]
    out = Path(options.out)
    if not out.is_dir():
        raise MeasureError(f"{out}: not a folder")

    for band in BANDS:
        plot_rejection(run, label, out, band)
        plot_gain(run, label, out, band)
    plot_noise(run, label, out)
    plot_thd(run, label, out)
    plot_startup(run, label, out)
    plot_wake(run, label, out)
    plot_wake_signal(run, label, out)
    plot_mismatch(run, label, out, options.rcpf_mismatch_run)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
