"""Shared test fixtures"""

import os

# Keep numpy's BLAS to one thread here and in the post scripts the tests start.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import pytest  # noqa: E402

from robgyra import benches, sizing, spice  # noqa: E402

NETLIST = sizing.ROOT / "netlist" / "ota.spice"


@pytest.fixture
def report(request):
    """Write a line to the terminal while the test runs, past the output capture."""
    reporter = request.config.pluginmanager.getplugin("terminalreporter")
    capture = request.config.pluginmanager.getplugin("capturemanager")

    def write(line):
        if reporter is None or capture is None:
            print(line)
            return
        with capture.global_and_fixture_disabled():
            reporter.write_line(line)

    return write


@pytest.fixture
def ota_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(sizing.ROOT)} not found; build it with make netlists")
    return NETLIST


@pytest.fixture
def ota_bias():
    return benches.bias(sizing.load())
