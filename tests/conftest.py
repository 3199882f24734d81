import subprocess
import sys
from pathlib import Path

import pytest


@pytest.fixture
def fake_command(tmp_path, monkeypatch):
    """A command of the given name on PATH (and nothing else) that runs the given Python."""
    def install(name, body):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / name
        script.write_text(f"#!{sys.executable}\nimport os, sys\n{body}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", str(folder))
    return install


@pytest.fixture
def fake_ngspice(fake_command, tmp_path):
    """An ngspice on PATH (and nothing else) that runs the given Python in the deck's folder."""
    def install(body):
        fake_command("ngspice", body)
        return tmp_path / "runs"
    return install


@pytest.fixture(scope="session")
def lna_extraction(tmp_path_factory):
    """The LNA's layout as `signoff extract` writes it, extracted once for the session."""
    folder = tmp_path_factory.mktemp("extracted")
    # Logs go to a folder of our own: the default build/signoff/lna refuses a second run at once.
    logs = tmp_path_factory.mktemp("extract_logs")
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", "lna", "--to", str(folder), "--out", str(logs)],
                          cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True, timeout=300)
    path = folder / "lna.spice"
    assert done.returncode == 0 and path.is_file(), f"signoff extract wrote no {path.name}:\n{done.stdout}{done.stderr}"
    return path
