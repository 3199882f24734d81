import sys
from pathlib import Path

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH (and nothing else) that runs the given Python in the deck's folder."""
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text(f"#!{sys.executable}\nimport os, sys\n{body}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))
        return tmp_path / "runs"
    return install
