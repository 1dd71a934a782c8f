import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import run_folders  # noqa: E402


def test_corner_alone():
    assert run_folders.folder_parameters("ss_hot") == ("ss_hot", {})


def test_corner_with_underscore_and_parameters():
    assert run_folders.folder_parameters("ff_cold_channel_2_iload_0.005_toggles_10") == (
        "ff_cold", {"channel": 2.0, "iload": 0.005, "toggles": 10.0})


def test_values_keep_their_names():
    _, first = run_folders.folder_parameters("tt_iother_0_stepped_2")
    _, second = run_folders.folder_parameters("tt_iother_2_stepped_0")
    assert first == {"iother": 0.0, "stepped": 2.0}
    assert second == {"iother": 2.0, "stepped": 0.0}


@pytest.mark.parametrize("name", ["nokit_iload_0", "tt_iload", "tt_iload_high", ""])
def test_garbled_names_fail(name):
    with pytest.raises(ValueError):
        run_folders.folder_parameters(name)
