import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that prints a stored log, or runs the given shell lines, and
    exits with 0."""
    def install(log=None, body=None):
        binary = tmp_path / "bin"
        binary.mkdir(exist_ok=True)
        script = binary / "ngspice"
        command = body if body is not None else f"cat '{log}'"
        script.write_text(f"#!/bin/sh\n{command}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    return install
