import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that prints a stored log and exits with 0."""
    def install(log):
        binary = tmp_path / "bin"
        binary.mkdir(exist_ok=True)
        script = binary / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{log}'\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    return install
