import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_spice_numbers():
    assert plots.spice_number("985.33n") == pytest.approx(985.33e-9)
    assert plots.spice_number("2meg") == pytest.approx(2e6)
    assert plots.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    with pytest.raises(plots.PlotError):
        plots.spice_number("n985")


def test_staircase_codes_against_the_ideal_line():
    levels, codes = plots.staircase_points(case("plots_staircase.sp"), case("plots_staircase_codes.txt"))
    assert list(codes) == [26, 192, 384, 497, 532, 641, 833, 999]
    offsets = codes - plots.ideal_code(levels)
    assert offsets[0] == pytest.approx(0.4)
    assert offsets[3] == pytest.approx(4.2)
    assert offsets[7] == pytest.approx(0.6)


def test_staircase_with_no_codes_fails():
    with pytest.raises(plots.PlotError):
        plots.staircase_points(case("plots_staircase.sp"), "")


def test_settling_error_at_150_ns():
    time, residue, error_mv, at_instant, early = plots.settle_error(case("plots_settle.sp"),
                                                                    case("plots_settle_residue.txt"))
    assert early == pytest.approx(250e-9)
    assert at_instant == pytest.approx(800 * (math.exp(-7.5) - math.exp(-30)), rel=1e-6)
    assert error_mv[0] == pytest.approx(-800 * (1 - math.exp(-30)), rel=1e-6)
    assert residue[-1] == pytest.approx(0.8, rel=1e-9)


def test_settling_instants_outside_the_run_fail():
    deck = case("plots_settle.sp").replace("at=700n", "at=900n")
    with pytest.raises(plots.PlotError):
        plots.settle_error(deck, case("plots_settle_residue.txt"))


def test_settling_deck_without_its_measure_fails():
    deck = case("plots_settle.sp").replace("residue_early_v", "residue_first_v")
    with pytest.raises(plots.PlotError):
        plots.settle_instants(deck)


def test_loop_margins_are_the_benchs_own():
    log = case("plots_loop_run.log")
    assert plots.printed_figure(log, "phase_margin_deg") == pytest.approx(68.8768)
    assert plots.printed_figure(log, "cm_phase_margin_deg") == pytest.approx(61.1422)


@pytest.mark.parametrize("text", ["crossover_hz = 2e7\n", "phase_margin_deg = 60\nphase_margin_deg = 61\n",
                                  "phase_margin_deg = sixty\n"])
def test_missing_twice_or_garbled_margin_fails(text):
    with pytest.raises(plots.PlotError):
        plots.printed_figure(text, "phase_margin_deg")


def test_loop_with_swapped_columns_fails():
    rows = [line.split() for line in case("plots_loop.txt").splitlines()]
    swapped = "\n".join(f"{a} {b} {d} {c}" for a, b, c, d in rows)
    with pytest.raises(plots.PlotError):
        plots.read_loop(swapped, "swapped")


def test_garbled_columns_fail():
    with pytest.raises(plots.PlotError):
        plots.read_columns(" 1.0 2.0\n 2.0 nan\n", 2, "garbled")
    with pytest.raises(plots.PlotError):
        plots.read_columns(" 1.0 2.0 3.0\n 2.0 3.0 4.0\n", 2, "three columns")
    with pytest.raises(plots.PlotError):
        plots.read_columns("", 2, "empty")


def test_spectrum_tone_and_spur_before_and_after():
    before, after = plots.read_spectrum_codes(case("plots_spectrum.txt"), samples=64)
    spectrum_before = plots.spectrum_dbfs(before)
    spectrum_after = plots.spectrum_dbfs(after)
    assert np.argmax(spectrum_before) == 7
    assert spectrum_after[7] == pytest.approx(20 * math.log10(400 / 512), abs=0.05)
    assert spectrum_before[21] == pytest.approx(20 * math.log10(32 / 512), abs=0.3)
    assert spectrum_after[21] < spectrum_before[21] - 20


def test_spectrum_of_the_wrong_length_fails():
    with pytest.raises(plots.PlotError):
        plots.read_spectrum_codes(case("plots_spectrum.txt"))


def test_spectrum_with_a_fraction_or_an_out_of_range_code_fails():
    with pytest.raises(plots.PlotError):
        plots.read_spectrum_codes("512 512.5\n" * 64, samples=64)
    with pytest.raises(plots.PlotError):
        plots.read_spectrum_codes("512 1024\n" * 64, samples=64)
    with pytest.raises(plots.PlotError):
        plots.read_spectrum_codes("512\n" * 64, samples=64)


def make_runs(build, bench, corners, files):
    for corner in corners:
        folder = build / "laiqor" / "spec" / bench / corner
        folder.mkdir(parents=True)
        for target, source in files.items():
            shutil.copy(CASES / source, folder / target)


def test_run_folders_put_the_locked_corners_first(tmp_path):
    make_runs(tmp_path, "loop", ["ff_hot", "tt", "aaa"], {"loop_differential.txt": "plots_loop.txt"})
    assert list(plots.run_folders(tmp_path, "loop", "loop_differential.txt")) == ["tt", "ff_hot", "aaa"]


def test_missing_runs_fail_and_draw_nothing(tmp_path, capsys):
    status = plots.main(["settling", "spectrum", "--build", str(tmp_path), "--out", str(tmp_path / "doc")])
    assert status == 1
    assert not (tmp_path / "doc").exists()
    assert "no settle run" in capsys.readouterr().err


def test_plot_is_small_and_names_its_script(tmp_path):
    make_runs(tmp_path, "loop", ["tt"], {"loop_differential.txt": "plots_loop.txt",
                                         "loop_common_mode.txt": "plots_loop.txt",
                                         "run.log": "plots_loop_run.log"})
    assert plots.main(["loop", "--build", str(tmp_path), "--out", str(tmp_path / "doc")]) == 0
    from PIL import Image
    path = tmp_path / "doc" / "laiqor_loop.png"
    assert path.stat().st_size < 60000
    with Image.open(path) as image:
        assert "generated by scripts/plots.py" in image.text["Comment"]
