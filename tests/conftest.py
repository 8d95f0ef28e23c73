import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def inputs():
    from fracdelay_sizer import sizing
    return sizing.load_inputs(ROOT / "sizing" / "vtc.toml")


@pytest.fixture
def corners():
    from fracdelay_sizer import kit
    return kit.corners(ROOT / "signoff" / "vtc.limits.toml")


@pytest.fixture
def no_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)


os.environ.setdefault("PYTHONPYCACHEPREFIX", str(ROOT / "build" / "pycache"))
