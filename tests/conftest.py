import pytest

from kerrow import ngspice


@pytest.fixture
def session():
    """This process's ngspice, left empty after the test whatever the test left behind."""
    s = ngspice.session()
    yield s
    for command in ("destroy all", "remcirc"):
        try:
            s.command(command)
        except ngspice.NgspiceError:
            pass
