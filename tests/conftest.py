import os
import shutil

import pytest

from pewter_arcs.kit import Kit


@pytest.fixture(scope="session")
def kit():
    return Kit("R", "tt")


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def simulator(kit, build):
    from pewter_arcs.spice import Simulator

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Simulator(kit, build)


def pytest_configure(config):
    os.environ.setdefault("OMP_NUM_THREADS", "1")
