import pytest

from orcham_meas import MeasureError
from orcham_meas.codes import sample_errors


def write_sample(root, corner, sample, text):
    folder = root / "spec" / "threshold" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_samples_are_read_per_corner(tmp_path):
    write_sample(tmp_path, "tt", 1, "flip_v = 1.03\nerror_mv = 0.8\n")
    write_sample(tmp_path, "tt_reference_7.0", 2, "error_mv = -1.5\n")
    write_sample(tmp_path, "ss_cold", 1, "error_mv = 9\n")
    write_sample(tmp_path, "tt_hot", 3, "error_mv = 4\n")
    assert sample_errors(tmp_path, "tt") == {1: 0.8, 2: -1.5}
    assert sample_errors(tmp_path, "ss_cold") == {1: 9.0}


@pytest.mark.parametrize("text", ["flip_v = 1.03\n", "error_mv = x\n", "error_mv = 1\nerror_mv = 2\n"])
def test_garbled_sample_fails(tmp_path, text):
    write_sample(tmp_path, "tt", 1, text)
    with pytest.raises(MeasureError):
        sample_errors(tmp_path, "tt")


def test_missing_corner_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "error_mv = 1\n")
    with pytest.raises(MeasureError):
        sample_errors(tmp_path, "ss_cold")
