import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import simulate  # noqa: E402


# Model builds, one each a session

@pytest.fixture(scope="session")
def model_binary(tmp_path_factory):
    """The model around gaurel_ctrl, as simulate.build makes it for the benches."""
    return simulate.build(tmp_path_factory.mktemp("model_build"))


@pytest.fixture(scope="session")
def manual_binary(tmp_path_factory):
    """The model around the manual stand-in for the logic."""
    return simulate.build(tmp_path_factory.mktemp("manual_build"), controller="manual_driver")
