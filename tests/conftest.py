import os
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a shell script named ngspice first on PATH."""
    def install(script: str) -> Path:
        fake = tmp_path / "bin" / "ngspice"
        fake.parent.mkdir(exist_ok=True)
        fake.write_text(script)
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
        return fake
    return install
