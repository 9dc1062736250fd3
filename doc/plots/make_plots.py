# ---------------------------------------------------------------------------
# make_plots.py    datasheet plots from signoff sim run folders
# ---------------------------------------------------------------------------
# Usage, from the repository root:
#   python3 -m doc.plots.make_plots RUNS [--png-dir DIR]
# RUNS holds ac_typ, ac_slow_cold, ac_slow_hot, ac_fast_cold, ac_fast_hot and calibration_typ,
# each the --out folder of one signoff sim run with a `commit` file beside its
# results, as `make plots` leaves them.

import argparse
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from measure import runlog
from measure.ac_figures import (BANDWIDTH_DROP, CODES, GAIN_FREQUENCY, PHASE_FREQUENCY, bandwidth,
                                gain_db, phases_deg)
from measure.wrdata import DataError, Response, read, read_text

HERE            = Path(__file__).resolve().parent
CONFIG          = "signoff/pga.toml"
CORNERS         = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BLOCKS          = ["input_network", "transconductor", "load", "trim_dac", "comparator", "bias"]
BANDWIDTH_WORST = "slow_cold"
PHASE_LIMIT     = 3.0
PHASE_STRETCH   = 1.0
TRIM_BITS       = 6
DPI             = 90
PNGS            = ["gain_phase.png", "phase_codes.png", "calibration.png"]
PALETTE         = 256

# enable edge and plotted window of benches/calibration.sp
ENABLE_TIME     = 251e-9
CALIBRATION_END = 1.0e-6


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise DataError(folder, f"no {bench} run at {corner} in this folder")
    return folder


def netlist_kind(run):
    """Which blocks the run simulated as extracted, from its netlists folder."""
    netlists = Path(run) / "netlists"
    extracted = []
    for block in BLOCKS:
        path = netlists / f"{block}.spice"
        if path.is_file():
            if "extracted" not in read_text(path).partition("\n")[0]:
                raise DataError(path, "first line does not say the netlist is extracted")
            extracted.append(block)
        elif not (netlists / f"{block}.schematic.spice").is_file():
            raise DataError(netlists, f"no {block} netlist")
    if len(extracted) == len(BLOCKS):
        return "every block extracted"
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, other blocks schematic"


def commit(run):
    stamp = Path(run) / "commit"
    words = read_text(stamp).split()
    if len(words) != 1:
        raise DataError(stamp, "expected one commit name")
    return words[0]


def grouped(values):
    """One value, or each distinct value followed by the corners that have it."""
    groups = {}
    for corner, value in values.items():
        groups.setdefault(value, []).append(corner)
    if len(groups) == 1:
        return next(iter(groups))
    return " and ".join(f"{value} ({', '.join(corners)})" for value, corners in groups.items())


def footnote(runs, bench, corners, options=""):
    kinds = {}
    commits = {}
    for corner in corners:
        run = runs / f"{bench}_{corner}"
        bench_folder(run, bench, corner)
        kinds[corner] = netlist_kind(run)
        commits[corner] = commit(run)

    if len(corners) == 1:
        command = f"signoff sim {CONFIG} {bench} --corner {corners[0]}{options}"
    else:
        command = (f"signoff sim {CONFIG} {bench} --corner C{options}, "
                   f"one run for each C in {', '.join(corners)}")
    return f"{command}\n{grouped(kinds)}, commit {grouped(commits)}"


def save(figure, png):
    """Write the figure as a palette PNG.

    Sixteen antialiased traces take about 130 kB in full colour, and a palette
    of 256 colours brings that under 40 kB with no visible change.
    """
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    picture = Image.open(buffer).convert("RGB")
    picture.quantize(colors=PALETTE, method=Image.Quantize.FASTOCTREE).save(png, optimize=True)


# ---------------------------------------------------------------------------
# AC runs
# ---------------------------------------------------------------------------

def relative_phases_deg(responses, folder):
    """Phase of each code at the phase frequency less the mean over the codes."""
    phases = phases_deg(responses, folder)
    return phases - np.mean(phases)


def logged_figure_agrees(log, name, value):
    logged = runlog.figure(log, name)
    if not math.isclose(value, logged, rel_tol=1e-4, abs_tol=1e-9):
        raise DataError(log, f"{name} = {logged:.6g} in the log, {value:.6g} from the data")


class AcCorner:
    """The 16 responses of one corner and the figures drawn from them."""

    def __init__(self, runs, corner):
        self.corner = corner
        folder = bench_folder(runs / f"ac_{corner}", "ac", corner)
        self.responses = [Response(folder / f"ac_code{code:02d}.txt") for code in range(CODES)]
        self.relative_phases = relative_phases_deg(self.responses, folder)
        self.bandwidths = np.array([bandwidth(response) for response in self.responses])
        self.phase_spread = float(np.max(np.abs(self.relative_phases)))
        self.lowest_code = int(np.argmin(self.bandwidths))
        self.lowest_bandwidth = float(self.bandwidths[self.lowest_code])

        # The plotted data must be what the bench judged.
        log = folder / "post.log"
        logged_figure_agrees(log, "phase_spread_deg", self.phase_spread)
        logged_figure_agrees(log, "bandwidth_min_mhz", self.lowest_bandwidth / 1e6)


def response_axes(columns, corner):
    magnitude, phase = columns
    colours = plt.cm.viridis(np.linspace(0, 0.95, CODES))
    for code, response in enumerate(corner.responses):
        frequency = response.frequency
        magnitude.semilogx(frequency, response.level_db, color=colours[code], linewidth=0.7)
        phase.semilogx(frequency, np.degrees(response.phase), color=colours[code], linewidth=0.7)

    magnitude.axvline(GAIN_FREQUENCY, color="black", linestyle="--", linewidth=0.7)
    magnitude.text(GAIN_FREQUENCY * 1.08, 0.03, "100 MHz gain",
                   transform=magnitude.get_xaxis_transform(), fontsize=7)
    lowest = corner.responses[corner.lowest_code]
    level = gain_db(lowest) - BANDWIDTH_DROP
    magnitude.plot(corner.lowest_bandwidth, level, "o", color="tab:red", markersize=4)
    magnitude.set_title(f"{corner.corner}, lowest bandwidth {corner.lowest_bandwidth / 1e6:.0f} "
                        f"MHz at code {corner.lowest_code} (dot)", fontsize=9)
    magnitude.set_ylabel("gain (dB)")

    phase.axvline(PHASE_FREQUENCY, color="black", linestyle="--", linewidth=0.7)
    phase.text(PHASE_FREQUENCY * 1.08, 0.03, "400 MHz phase",
               transform=phase.get_xaxis_transform(), fontsize=7)
    phase.set_title(f"codes overlap, phase spread at 400 MHz {corner.phase_spread:.3f} deg",
                    fontsize=9)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in columns:
        axis.grid(True, which="both", alpha=0.3)


def gain_phase_plot(runs, ac_corners, png):
    shown = ["typ", BANDWIDTH_WORST]
    figure, axes = plt.subplots(2, 2, figsize=(10.0, 6.6), sharex=True)
    for column, corner in enumerate(shown):
        response_axes(axes[:, column], ac_corners[corner])

    figure.subplots_adjust(left=0.07, right=0.88, top=0.95, bottom=0.14, hspace=0.25, wspace=0.22)
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, (CODES - 1) / 0.95))
    bar = figure.colorbar(scale, cax=figure.add_axes([0.91, 0.35, 0.015, 0.4]),
                          ticks=[0, 5, 10, 15])
    bar.set_label("gain code")
    figure.text(0.01, 0.005, footnote(runs, "ac", shown), fontsize=6)
    save(figure, png)


def phase_codes_plot(runs, ac_corners, png):
    figure, (full, magnified) = plt.subplots(1, 2, figsize=(8.4, 4.6))
    codes = np.arange(CODES)
    for corner in CORNERS:
        data = ac_corners[corner]
        for axis in (full, magnified):
            axis.plot(codes, data.relative_phases, marker="o", markersize=2.5, linewidth=0.9,
                      label=f"{corner}, spread {data.phase_spread:.3f} deg")
    for limit, style, label in ((PHASE_LIMIT, "-", "limit"), (PHASE_STRETCH, ":", "stretch")):
        for sign in (1, -1):
            full.axhline(sign * limit, color="tab:red", linestyle=style, linewidth=0.9,
                         label=f"±{limit:g} deg {label}" if sign > 0 else None)

    full.set_ylim(-1.25 * PHASE_LIMIT, 1.25 * PHASE_LIMIT)
    full.set_ylabel("phase at 400 MHz less corner mean (deg)")
    full.set_title("against the limits", fontsize=9)
    magnified.set_title("magnified", fontsize=9)
    for axis in (full, magnified):
        axis.set_xlim(-0.5, CODES - 0.5)
        axis.set_xticks(codes[::3])
        axis.set_xlabel("gain code")
        axis.grid(True, alpha=0.3)
    figure.legend(*full.get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=7,
                  bbox_to_anchor=(0.5, 0.06))

    figure.text(0.01, 0.005, footnote(runs, "ac", CORNERS), fontsize=6)
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    save(figure, png)


# ---------------------------------------------------------------------------
# Calibration run
# ---------------------------------------------------------------------------

def trim_code(supply, bits):
    """The trim code at each point, bits given from the most significant down."""
    if len(bits) != TRIM_BITS:
        raise DataError("trim bits", f"{len(bits)} bits, expected {TRIM_BITS}")
    code = np.zeros(len(supply), dtype=int)
    for bit in bits:
        code = 2 * code + (bit > supply / 2)
    return code


def calibration_plot(runs, png):
    run = runs / "calibration_typ"
    folder = bench_folder(run, "calibration", "typ")
    time, (output, _source) = read(folder / "calibration.txt", vectors=2)
    logic_time, (supply, done, *bits) = read(folder / "trim.txt", vectors=2 + TRIM_BITS)
    if logic_time[-1] < CALIBRATION_END:
        raise DataError(folder / "trim.txt", f"ends before {CALIBRATION_END * 1e9:g} ns")
    code = trim_code(supply, bits)

    # The plotted trim must be the code that the bench reported.
    log = folder / "run.log"
    final = code[np.searchsorted(logic_time, CALIBRATION_END, side="right") - 1]
    logged_figure_agrees(log, "trim_code", float(final))
    done_after = runlog.figure(log, "time_ns")

    figure, (difference, trim, flag) = plt.subplots(
        3, 1, figsize=(6.4, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 2, 1]})
    difference.plot(time * 1e9, output * 1e3, linewidth=0.8)
    difference.set_ylabel("outp - outn (mV)")
    difference.set_title(f"offset search, done {done_after:.1f} ns after enable, "
                         f"trim code {final}", fontsize=9)
    trim.step(logic_time * 1e9, code, where="post", linewidth=0.9, color="tab:green")
    trim.set_ylabel("trim code")
    trim.set_ylim(-2, 2 ** TRIM_BITS + 1)
    trim.set_yticks([0, 16, 32, 48, 63])
    flag.plot(logic_time * 1e9, done, linewidth=0.9, color="tab:purple")
    flag.set_ylabel("done (V)")
    flag.set_xlabel("time (ns)")
    flag.set_xlim(0, CALIBRATION_END * 1e9)
    for axis in (difference, trim, flag):
        axis.axvline(ENABLE_TIME * 1e9, color="black", linestyle="--", linewidth=0.7)
        axis.grid(True, alpha=0.3)
    difference.text(ENABLE_TIME * 1e9 + 8, 0.92, "enable",
                    transform=difference.get_xaxis_transform(), fontsize=7)

    figure.text(0.01, 0.005, footnote(runs, "calibration", ["typ"], " --samples 0"), fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, png)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def make(runs, png_dir):
    ac_corners = {corner: AcCorner(runs, corner) for corner in CORNERS}
    gain_phase_plot(runs, ac_corners, png_dir / "gain_phase.png")
    phase_codes_plot(runs, ac_corners, png_dir / "phase_codes.png")
    calibration_plot(runs, png_dir / "calibration.png")
    for corner in CORNERS:
        data = ac_corners[corner]
        print(f"{corner:10s} phase_spread_deg = {data.phase_spread:.4f}   "
              f"bandwidth_min_mhz = {data.lowest_bandwidth / 1e6:.1f} (code {data.lowest_code})")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m doc.plots.make_plots",
        description="Draw the datasheet plots from the ac runs at four corners and the "
                    "calibration run at typ, and print each corner's phase spread and "
                    "lowest bandwidth.")
    parser.add_argument("runs", metavar="RUNS", help="folder holding the run folders")
    parser.add_argument("--png-dir", default=str(HERE), help="where the plots go")
    options = parser.parse_args(arguments)

    # Old plots go first, so that a figure that fails leaves none behind.
    png_dir = Path(options.png_dir)
    for name in PNGS:
        (png_dir / name).unlink(missing_ok=True)

    try:
        make(Path(options.runs), png_dir)
    except DataError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
