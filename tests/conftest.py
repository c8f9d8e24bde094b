"""Shared test fixtures"""

import subprocess
import sys
from pathlib import Path

import pytest

from gatespacing import template as template_module
from gatespacing.cells import GENERATORS
from gatespacing.cells.slice import Context
from gatespacing.tech import load_rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def context():
    return Context(template_module.load(), load_rules())


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Build every cell once into a folder of the test session."""
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "gatespacing", "build", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def cell_names():
    return sorted(GENERATORS)
