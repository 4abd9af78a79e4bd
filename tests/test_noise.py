import numpy as np
import pytest

from torrentmeas import noise, raw
from torrentmeas.waveform import MeasureError

OTA = "onoise_total.m.xdut.x3.msky130_fd_pr__nfet_01v8"
NET = "onoise_total_r.xnet.xrfbn.rbody"
SOURCE = "onoise_total_rsourcep"


def write(path, values):
    raw.write(path, {"frequency": [1.0], **{name: [value] for name, value in values.items()}}, "Integrated Noise")
    return path


def test_blocks_add_in_power(tmp_path):
    path = write(tmp_path / "n.raw", {"onoise_total": 5e-6, OTA: 3e-6, NET: 4e-6, NET + "_1overf": 1e-6, SOURCE: 0.0})
    blocks, total = noise.contributions(path)
    assert total == pytest.approx(5e-6)
    assert blocks["ota"] == pytest.approx(3e-6)
    assert blocks["loopnet"] == pytest.approx(4e-6)


def test_parts_that_miss_the_total_fail(tmp_path):
    # summed as amplitudes, 3 and 4 would give 7, so a reader that adds volts is caught here
    with pytest.raises(MeasureError):
        noise.contributions(write(tmp_path / "n.raw", {"onoise_total": 7e-6, OTA: 3e-6, NET: 4e-6}))


def test_missing_and_truncated_files_fail(tmp_path):
    with pytest.raises(raw.RawError):
        noise.contributions(tmp_path / "absent.raw")
    path = write(tmp_path / "n.raw", {"onoise_total": 5e-6, OTA: 3e-6, NET: 4e-6})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        noise.contributions(path)
