"""Where the kit and the tools are. Every path into $PDK_ROOT goes through here."""
from __future__ import annotations

import os
import shutil
from functools import lru_cache
from pathlib import Path

from .errors import FimoraError

PDK_NAME = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent      # the repository
BUILD = Path(os.environ.get("FIMORA_BUILD", ROOT / "build"))


def kit(pdk: str | os.PathLike | None = None) -> Path:
    """The kit folder: --pdk if given, else $PDK_ROOT/ihp-sg13g2."""
    if pdk is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise FimoraError("$PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder holding ihp-sg13g2)")
        pdk = Path(root) / PDK_NAME
    pdk = Path(pdk)
    if not (pdk / "libs.tech").is_dir():
        raise FimoraError(f"{pdk} is not an IHP SG13G2 kit (no libs.tech/): pass --pdk $PDK_ROOT/ihp-sg13g2")
    return pdk


def drc_decks(pdk=None) -> Path:
    return kit(pdk) / "libs.tech/klayout/tech/drc/rule_decks"


def klayout_tech(pdk=None) -> Path:
    return kit(pdk) / "libs.tech/klayout/tech"


def stdcell(pdk=None) -> Path:
    return kit(pdk) / "libs.ref/sg13g2_stdcell"


def ngspice_models(pdk=None) -> Path:
    return kit(pdk) / "libs.tech/ngspice/models"


@lru_cache(None)
def tool(name: str) -> str:
    """Absolute path of a command-line tool, or a one-line error naming it."""
    path = shutil.which(name)
    if not path:
        raise FimoraError(f"tool '{name}' not found on PATH: fimora needs it here (see README, set-up)")
    return path


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs klayout, docopt, yaml)."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"
    if not Path(exe).exists():
        raise FimoraError(f"kit Python {exe} not found: set PYTHON_EXE to a Python with klayout and docopt")
    return exe


def build_dir(*parts) -> Path:
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


def atomic_write(path: os.PathLike, data: str | bytes) -> Path:
    """Write to a temp file beside `path`, then rename: never a half-written output (the temp
    file is removed if anything interrupts)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.part")
    mode = "wb" if isinstance(data, bytes) else "w"
    try:
        with open(tmp, mode) as f:
            f.write(data)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
    return path


def cpus() -> int:
    """Cores this process may use (its affinity, e.g. under taskset or a CI limit), at least 1."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)
