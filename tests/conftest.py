import os

import pytest


@pytest.fixture
def failing_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints an error and stops."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such device'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
