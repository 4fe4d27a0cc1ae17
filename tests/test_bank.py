import pytest

from benches.bank import NAMES, figures, outputs

LOW = [20e-9, 20.2e-9, 19.8e-9, 20.1e-9]
HIGH = [101e-9, 100e-9, 102.01e-9, 101e-9]


def write(path, rows):
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_of_known_outputs():
    result = figures(LOW, HIGH)
    assert result["out1_na"] == pytest.approx(20.0)
    assert result["out2_pct"] == pytest.approx(1.0)
    assert result["out3_pct"] == pytest.approx(-1.0)
    assert result["out4_pct"] == pytest.approx(0.5)
    assert result["high_out2_pct"] == pytest.approx(100 * (100 / 101 - 1))
    assert result["high_out3_pct"] == pytest.approx(1.0)
    assert result["high_out4_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["high_ratio_pct"] == pytest.approx(1.0)


def test_ratio_is_against_five_times_the_low_range():
    assert figures(LOW, [40e-9] * 4)["high_ratio_pct"] == pytest.approx(-60.0)
    assert figures(HIGH, LOW)["high_ratio_pct"] == pytest.approx(100 * (20e-9 / 505e-9 - 1))


def test_outputs_read_one_operating_point(tmp_path):
    path = write(tmp_path / "bank_low.txt", [LOW + [0.12, 0.31]])
    assert outputs(path, 20e-9) == pytest.approx(LOW)


@pytest.mark.parametrize("rows", [[LOW + [0.12, 0.31]] * 2, [[-20e-9] + LOW[1:] + [0.12, 0.31]],
                                  [[LOW[0], 2.5 * LOW[1]] + LOW[2:] + [0.12, 0.31]]])
def test_outputs_refuse_rows_or_a_current_off_its_range(tmp_path, rows):
    with pytest.raises(ValueError):
        outputs(write(tmp_path / "bank_low.txt", rows), 20e-9)


def test_outputs_refuse_a_missing_column_or_field(tmp_path):
    path = tmp_path / "bank_low.txt"
    path.write_text("iout1 iout2 iout3 iout4 vbn\n" + " ".join(["2e-08"] * 4 + ["0.1"]) + "\n")
    with pytest.raises(ValueError):
        outputs(path, 20e-9)
    path.write_text(" ".join(NAMES) + "\n" + " ".join(["2e-08"] * 5) + "\n")
    with pytest.raises(ValueError):
        outputs(path, 20e-9)
    with pytest.raises(FileNotFoundError):
        outputs(tmp_path / "absent.txt", 20e-9)
