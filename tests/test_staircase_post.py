import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import staircase_post as post  # noqa: E402

LEVELS = [-0.5, -0.76, -0.2, -0.03, 0.03, 0.2, 0.5, 0.76]
PERIOD = 1 / 3e6
DWELL = 12 * PERIOD
FIRST = 5e-6


def deck(levels=LEVELS):
    lines = ["staircase", f".param first_sample={FIRST}", f".param dwell={DWELL}", f".param period={PERIOD}"]
    lines += [f".param level{index}={value}" for index, value in enumerate(levels, 1)]
    return "\n".join(lines) + "\n"


def ideal(volts):
    return (volts / 0.8 + 1) * 512


def codes_file(codes, extra_before=True):
    rows = []
    if extra_before:
        rows.append(f"{FIRST - DWELL + 11 * PERIOD:.9e} 512")
    for index, code in enumerate(codes):
        rows.append(f"{FIRST + index * DWELL + 11 * PERIOD + 2e-9:.9e} {code}")
    return "\n".join(rows) + "\n"


def test_ideal_codes_give_small_error():
    codes = [round(ideal(v)) for v in LEVELS]
    _, read, errors = post.evaluate(deck(), codes_file(codes))
    assert read == codes
    assert abs(post.worst(errors)) < 0.8


def test_known_error_on_one_level():
    codes = [round(ideal(v)) for v in LEVELS]
    codes[3] += 5
    _, _, errors = post.evaluate(deck(), codes_file(codes))
    assert post.worst(errors) == pytest.approx(5 + (round(ideal(-0.03)) - (ideal(-0.03))), abs=0.6)
    assert 4.3 < abs(post.worst(errors)) < 5.7


def test_gain_error_is_removed_but_bow_is_not():
    codes = [round(512 + 0.8 * (ideal(v) - 512) + 7) for v in LEVELS]
    _, _, errors = post.evaluate(deck(), codes_file(codes))
    assert abs(post.worst(errors)) < 1.0
    bowed = [round(ideal(v) + 40 * (1 - (v / 0.76) ** 2)) for v in LEVELS]
    _, _, errors = post.evaluate(deck(), codes_file(bowed))
    assert 39 < abs(post.worst(errors)) < 41


def test_worst_keeps_sign_and_takes_largest_in_both_orders():
    assert post.worst([0.5, -2.0, 1.0]) == -2.0
    assert post.worst([1.0, -2.0, 0.5]) == -2.0
    assert post.worst([-0.5, 3.0, -1.0]) == 3.0
    assert post.worst([-1.0, 3.0, -0.5]) == 3.0


def test_error_of_the_first_conversion_is_seen():
    codes = [round(ideal(v)) for v in LEVELS]
    codes[0] += 3
    _, _, errors = post.evaluate(deck(), codes_file(codes))
    assert 2.4 < errors[0] < 3.6
    assert post.worst(errors) == errors[0]


@pytest.mark.parametrize("first", [-0.76, 0.76])
def test_first_conversion_at_an_end_of_the_line_fails(first):
    levels = [first] + [level for level in LEVELS if level != first]
    codes = [round(ideal(v)) for v in levels]
    with pytest.raises(post.StaircaseError, match="first conversion"):
        post.evaluate(deck(levels), codes_file(codes))


def test_swapped_polarity_fails():
    codes = [1023 - round(ideal(v)) for v in LEVELS]
    with pytest.raises(post.StaircaseError, match="fall"):
        post.evaluate(deck(), codes_file(codes))


def test_clipped_level_fails():
    codes = [round(ideal(v)) for v in LEVELS]
    codes[-1] = 1023
    with pytest.raises(post.StaircaseError, match="full-scale"):
        post.evaluate(deck(), codes_file(codes))
    codes[-1], codes[0] = 1000, 0
    with pytest.raises(post.StaircaseError, match="full-scale"):
        post.evaluate(deck(), codes_file(codes))


def test_missing_level_fails():
    codes = [round(ideal(v)) for v in LEVELS][:-1]
    with pytest.raises(post.StaircaseError, match="level 8"):
        post.evaluate(deck(), codes_file(codes))


def test_garbled_codes_fail():
    with pytest.raises(post.StaircaseError, match="can't be read"):
        post.evaluate(deck(), "5.1e-6 x12\n")
    with pytest.raises(post.StaircaseError, match="no codes"):
        post.evaluate(deck(), "\n")


def test_deck_without_parameters_fails():
    with pytest.raises(post.StaircaseError, match="parameters"):
        post.evaluate("staircase\n.param level1=0.1\n", codes_file([1, 2, 3]))


def test_main_reports_and_fails_on_missing_files(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "run.sp").write_text(deck())
    (tmp_path / "codes.txt").write_text(codes_file([round(ideal(v)) for v in LEVELS]))
    assert post.main(["--dir", str(tmp_path)]) == 0
    assert "code_error_lsb = " in capsys.readouterr().out
