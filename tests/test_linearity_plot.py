from pathlib import Path

import pytest

from mobile_bridge.measure import linearity, linearity_plot
from mobile_bridge.measure.linearity import LinearityError, Weights
from mobile_bridge.measure.linearity_plot import Sample

ROOT = Path(__file__).parents[1]


def three_bits(b2=4.0):
    return Weights((), (b2, 2.0, 1.0))


def write_sample(folder, number, weights, corner="tt"):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir()
    linearity.write_codes(path / linearity.CODES, linearity.linearity(weights))
    return path


def sample(number, dnl):
    return Sample("tt", number, {"dnl_lsb": {1: dnl, 2: -dnl / 2}})


# READING

def test_codes_read_back_as_written(tmp_path):
    result = linearity.linearity(three_bits(4.5))
    linearity.write_codes(tmp_path / "codes.txt", result)
    columns = linearity_plot.read_codes(tmp_path / "codes.txt")
    assert sorted(columns["inl_lsb"]) == list(range(1, 8))
    assert sorted(columns["dnl_lsb"]) == list(range(1, 7))
    for code in range(1, 7):
        assert columns["dnl_lsb"][code] == pytest.approx(result.dnl[code], abs=1e-6)
        assert columns["cds_inl_lsb"][code] == pytest.approx(result.cds_inl[code], abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "code dnl_lsb inl_lsb\n1 0 0\n",
    "code transition_lsb dnl_lsb inl_lsb cds_inl_lsb\n",
    "code transition_lsb dnl_lsb inl_lsb cds_inl_lsb\n1 0.0 0.1 0.0\n",
    "code transition_lsb dnl_lsb inl_lsb cds_inl_lsb\n1 0.0 0.1 nope 0.0\n",
    "code transition_lsb dnl_lsb inl_lsb cds_inl_lsb\n1 0.0 0.1 - 0.0\n",
])
def test_a_garbled_codes_file_fails(tmp_path, text):
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(LinearityError):
        linearity_plot.read_codes(tmp_path / "codes.txt")


def test_a_missing_codes_file_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(LinearityError, match="cannot read"):
        linearity_plot.read_samples(tmp_path)


def test_a_folder_without_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(LinearityError, match="no sample"):
        linearity_plot.read_samples(tmp_path)


def test_samples_keep_their_numbers(tmp_path):
    write_sample(tmp_path, 2, three_bits(4.5))
    write_sample(tmp_path, 10, three_bits(3.5))
    (tmp_path / "tt").mkdir()
    samples = linearity_plot.read_samples(tmp_path)
    assert sorted(sample.number for sample in samples) == [2, 10]


# WORST SAMPLE

@pytest.mark.parametrize("first, second, expected", [(0.3, -0.4, 2), (-0.4, 0.3, 1)])
def test_the_worst_sample_in_either_order(first, second, expected):
    assert linearity_plot.worst([sample(1, first), sample(2, second)], "dnl_lsb").number == expected


def test_equal_samples_give_the_lower_number():
    assert linearity_plot.worst([sample(5, 0.2), sample(3, -0.2)], "dnl_lsb").number == 3


def test_the_worst_sample_from_files(tmp_path):
    write_sample(tmp_path, 1, three_bits(4.2))
    write_sample(tmp_path, 2, three_bits(3.6))
    samples = linearity_plot.read_samples(tmp_path)
    assert linearity_plot.worst(samples, "dnl_lsb").number == 2


# LIMITS

def test_the_limits_come_from_the_specification():
    limits = linearity_plot.read_limits(ROOT / "signoff" / "cdc.limits.toml")
    assert limits == {"dnl": 0.5, "inl": 1.0, "cds_inl": 1.0}


def test_a_specification_without_a_limit_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "dnl"\nmax = 0.5\n')
    with pytest.raises(LinearityError, match="inl"):
        linearity_plot.read_limits(tmp_path / "limits.toml")


def test_a_garbled_specification_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\n")
    with pytest.raises(LinearityError):
        linearity_plot.read_limits(tmp_path / "limits.toml")


def test_a_bad_folder_exits_one(tmp_path, capsys):
    assert linearity_plot.main([str(tmp_path), str(tmp_path), "--run", "test"]) == 1
    assert "no sample" in capsys.readouterr().err
