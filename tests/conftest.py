"""Shared fixtures: the kit's rules, the row, a runner for the `fimora` command."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rules():
    from fimora import rules as _rules
    return _rules.load()


@pytest.fixture(scope="session")
def row(rules):
    from fimora import row as _row
    return _row.build(rules)


def fimora(*args, check=True, **kw):
    """Run the installed `fimora` command; return the CompletedProcess."""
    exe = Path(sys.executable).with_name("fimora")
    p = subprocess.run([str(exe), *map(str, args)], capture_output=True, text=True, cwd=ROOT, **kw)
    if check and p.returncode != 0:
        raise AssertionError(f"fimora {' '.join(map(str, args))} failed ({p.returncode}):\n{p.stderr}")
    return p


@pytest.fixture
def run_fimora():
    return fimora
