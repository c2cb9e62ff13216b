#!/usr/bin/env python3
"""Datasheet plots from the run folders that signoff leaves in build/signoff."""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import staircase_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "laiqor"
CORNERS = ("tt", "ss_cold", "ff_hot")

CODES = 1024
FULL_SCALE_V = 1.6
SETTLE_LIMIT_MV = 0.6
SETTLE_INSTANT_NS = 150

SAMPLE_RATE_HZ = 250e3
SPECTRUM_SAMPLES = 16384
TONE_BIN = 7863

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

PLOTS = ("staircase", "settling", "loop", "spectrum")


class PlotError(Exception):
    pass


def spice_number(text):
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise PlotError(f"'{text}' is not a number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


# run folders

def run_folders(build, bench, filename):
    """Each corner's or sample's run folder of BENCH that holds FILENAME, whole runs before signoff sim's."""
    found = {}
    for base in (build / CONFIGURATION / "spec" / bench, build / f"{CONFIGURATION}.sim.{bench}" / "spec" / bench):
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            if folder.name not in found and (folder / filename).is_file():
                found[folder.name] = folder
    if not found:
        raise PlotError(f"no {bench} run with {filename} under {build} (run signoff on the {bench} bench first)")
    order = [name for name in CORNERS if name in found] + sorted(name for name in found if name not in CORNERS)
    return {name: found[name] for name in order}


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def read_columns(text, columns, name):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise PlotError(f"{name} line {number} can't be read: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{name} holds {len(rows)} rows")
    return np.array(rows)


# staircase

def ideal_code(level):
    return CODES / 2 + np.asarray(level) * CODES / FULL_SCALE_V


def staircase_points(deck_text, codes_text):
    try:
        levels, first_sample, dwell, period = staircase_post.read_parameters(deck_text)
        codes = staircase_post.assign(levels, first_sample, dwell, period, staircase_post.read_codes(codes_text))
    except staircase_post.StaircaseError as problem:
        raise PlotError(f"staircase: {problem}") from None
    return np.array(levels), np.array(codes)


# residue settling

def settle_instants(deck_text):
    """The deck's measuring instants: 150 ns into the amplify half, and the final value."""
    instants = {}
    for name in ("residue_early_v", "residue_final_v"):
        found = re.findall(rf"(?im)^\s*meas\s+tran\s+{name}\s+find\s+residue\s+at\s*=\s*(\S+)\s*$", deck_text)
        if len(found) != 1:
            raise PlotError(f"settle deck: {name} found {len(found)} times")
        instants[name] = spice_number(found[0])
    return instants["residue_early_v"], instants["residue_final_v"]


def settle_error(deck_text, residue_text):
    """Time, residue and its error against the final value in mV, and the error at the 150 ns instant."""
    early, final = settle_instants(deck_text)
    data = read_columns(residue_text, 2, "settle_residue.txt")
    time, residue = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise PlotError("settle_residue.txt: time runs backwards")
    if not time[0] - 1e-15 <= early < final <= time[-1] + 1e-15:
        raise PlotError(f"settle_residue.txt spans {time[0]:.3g} to {time[-1]:.3g} s, not both instants")
    final_value = np.interp(final, time, residue)
    error_mv = (residue - final_value) * 1e3
    return time, residue, error_mv, abs(np.interp(early, time, error_mv)), early


# loop gain

def read_loop(text, name):
    data = read_columns(text, 4, name)
    if not np.allclose(data[:, 0], data[:, 2], rtol=1e-9):
        raise PlotError(f"{name}: the two frequency columns differ")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{name}: frequencies are not positive and rising")
    return frequency, data[:, 1], data[:, 3]


def printed_figure(text, name):
    """A figure that the bench printed once as 'name = number' in its run log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise PlotError(f"run.log: {name} printed {len(found)} times")
    return float(found[0])


# spectrum

def read_spectrum_codes(text, samples=SPECTRUM_SAMPLES):
    """Codes before and after compensation, one sample a row."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(r"\d+", field) for field in fields):
            raise PlotError(f"spectrum.txt line {number} can't be read: {line.strip()!r}")
        rows.append([int(field) for field in fields])
    if len(rows) != samples:
        raise PlotError(f"spectrum.txt holds {len(rows)} samples, not {samples}")
    codes = np.array(rows)
    if codes.max() >= CODES:
        raise PlotError(f"spectrum.txt holds code {codes.max()}, beyond {CODES - 1}")
    return codes[:, 0], codes[:, 1]


def spectrum_dbfs(codes):
    """Amplitude of each bin against a full-scale sine. The record is coherent, so no window."""
    codes = np.asarray(codes, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / len(codes)
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / (CODES / 2))


# drawing

def figure(rows=1, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return pyplot.subplots(rows, 1, figsize=(6.0, height), dpi=100, squeeze=False)


def save(fig, path, sources):
    """PNG with 64 colours and a text chunk naming the script and its runs."""
    from PIL import Image
    from PIL.PngImagePlugin import PngInfo

    buffer = io.BytesIO()
    fig.tight_layout()
    fig.savefig(buffer, format="png")
    import matplotlib.pyplot as pyplot
    pyplot.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngInfo()
    info.add_text("Software", "scripts/plots.py")
    info.add_text("Comment", "generated by scripts/plots.py")
    info.add_text("Source", " ".join(sources))
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, format="PNG", optimize=True, pnginfo=info)


def relative(folder):
    try:
        return str(folder.resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def plot_staircase(build, output):
    folders = run_folders(build, "staircase", "codes.txt")
    fig, axes = figure(2, 4.4)
    top, bottom = axes[0][0], axes[1][0]
    span = np.linspace(-0.8, 0.8, 3)
    top.plot(span, ideal_code(span), color="0.6", label="ideal")
    for name, folder in folders.items():
        levels, codes = staircase_points(read_text(folder / "run.sp"), read_text(folder / "codes.txt"))
        top.plot(levels, codes, "o", markersize=3, label=name)
        errors = np.array(staircase_post.endpoint_errors(list(levels), list(codes)))
        order = np.argsort(levels)
        bottom.plot(levels[order], errors[order], "o-", markersize=3, label=name)
    for limit in (-3, 3):
        bottom.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    top.set_ylabel("code")
    top.set_xlim(-0.8, 0.8)
    top.set_ylim(0, CODES)
    top.set_title("Staircase, whole converter before compensation")
    bottom.set_xlim(-0.8, 0.8)
    bottom.set_ylim(-3.5, 3.5)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error after endpoint fit (LSB)")
    bottom.legend(loc="lower right", fontsize=6, ncol=4)
    save(fig, output, [relative(folder) for folder in folders.values()])


def plot_settling(build, output):
    folders = run_folders(build, "settle", "settle_residue.txt")
    fig, axes = figure(2, 4.4)
    top, bottom = axes[0][0], axes[1][0]
    for name, folder in folders.items():
        time, residue, error_mv, at_instant, early = settle_error(read_text(folder / "run.sp"),
                                                                  read_text(folder / "settle_residue.txt"))
        top.plot(time * 1e6, residue, label=name)
        after_ns = (time - early) * 1e9 + SETTLE_INSTANT_NS
        window = (after_ns > 20) & (after_ns < 300)
        line, = bottom.semilogy(after_ns[window], np.maximum(np.abs(error_mv[window]), 1e-5), label=name)
        bottom.plot([SETTLE_INSTANT_NS], [max(at_instant, 1e-5)], "o", color=line.get_color(), markersize=3)
    top.set_xlabel("time (us)")
    top.set_ylabel("residue (V)")
    top.legend(loc="lower right")
    top.set_title("Residue settling, gain of 2 from reset, 0.8 V step")
    bottom.axhline(SETTLE_LIMIT_MV, color="0.4", linestyle="--")
    bottom.axvline(SETTLE_INSTANT_NS, color="0.4", linestyle=":")
    bottom.set_xlabel("time into the amplify half (ns)")
    bottom.set_ylabel("|error| (mV)")
    save(fig, output, [relative(folder) for folder in folders.values()])


def plot_loop(build, output):
    folders = run_folders(build, "loop", "loop_differential.txt")
    fig, axes = figure(2, 4.4)
    top, bottom = axes[0][0], axes[1][0]
    for name, folder in folders.items():
        frequency, magnitude, phase = read_loop(read_text(folder / "loop_differential.txt"), "loop_differential.txt")
        cm_frequency, cm_magnitude, cm_phase = read_loop(read_text(folder / "loop_common_mode.txt"),
                                                         "loop_common_mode.txt")
        log = read_text(folder / "run.log")
        margin = printed_figure(log, "phase_margin_deg")
        cm_margin = printed_figure(log, "cm_phase_margin_deg")
        line, = top.semilogx(frequency, magnitude, label=f"{name} differential, {margin:.1f} deg")
        top.semilogx(cm_frequency, cm_magnitude, "--", color=line.get_color(),
                     label=f"{name} common mode, {cm_margin:.1f} deg")
        bottom.semilogx(frequency, phase, color=line.get_color())
        bottom.semilogx(cm_frequency, cm_phase, "--", color=line.get_color())
    top.axhline(0, color="0.4", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", fontsize=6, ncol=2)
    top.set_title("OTA loop gain in the amplify half")
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    save(fig, output, [relative(folder) for folder in folders.values()])


def plot_spectrum(build, output, corner):
    folders = run_folders(build, "model", "spectrum.txt")
    if corner not in folders:
        raise PlotError(f"no model run at {corner} (runs: {', '.join(folders)})")
    before, after = read_spectrum_codes(read_text(folders[corner] / "spectrum.txt"))
    frequency_khz = np.arange(SPECTRUM_SAMPLES // 2 + 1) * SAMPLE_RATE_HZ / SPECTRUM_SAMPLES / 1e3
    fig, axes = figure(1, 3.2)
    axis = axes[0][0]
    axis.plot(frequency_khz, spectrum_dbfs(before), color="0.65", linewidth=0.6, label="before compensation")
    axis.plot(frequency_khz, spectrum_dbfs(after), color="C0", linewidth=0.6, label="after compensation")
    axis.set_xlim(0, SAMPLE_RATE_HZ / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.legend(loc="upper left")
    tone_khz = TONE_BIN * SAMPLE_RATE_HZ / SPECTRUM_SAMPLES / 1e3
    axis.set_title(f"Model output spectrum at {corner}, {tone_khz:.2f} kHz tone, {SPECTRUM_SAMPLES} samples")
    save(fig, output, [relative(folders[corner])])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--spectrum-corner", default="tt")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    drawers = {
        "staircase": lambda path: plot_staircase(arguments.build, path),
        "settling": lambda path: plot_settling(arguments.build, path),
        "loop": lambda path: plot_loop(arguments.build, path),
        "spectrum": lambda path: plot_spectrum(arguments.build, path, arguments.spectrum_corner),
    }
    failed = []
    for name in arguments.plots or PLOTS:
        path = arguments.out / f"laiqor_{name}.png"
        try:
            drawers[name](path)
        except (OSError, PlotError) as problem:
            print(f"plots: {name}: {problem}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"plots: wrote {relative(path)} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
