"""The cell registry: every fimora cell, by name. A family module registers its cells here, so
the one test that collects REGISTRY checks a new cell without anyone adding a test."""
from __future__ import annotations

import re
from typing import Callable

from ..errors import FimoraError

REGISTRY: dict[str, Callable] = {}


def register(name: str):
    def deco(fn):
        REGISTRY[name] = fn
        return fn
    return deco


def _load():
    from . import clock, dco, delay, logic, pd, tdc  # noqa: F401  (registration happens on import)


def names() -> list:
    _load()
    return sorted(REGISTRY)


def get(name: str, drive: int | None = None):
    """A cell by full name (ckbuf_x4) or by family and --drive (ckbuf, 4)."""
    _load()
    full = name if drive is None else f"{name}_x{drive}"
    if full in REGISTRY:
        return REGISTRY[full]()
    family = re.sub(r"_x\d+$", "", name)
    drives = sorted(int(m.group(1)) for n in REGISTRY if (m := re.fullmatch(rf"{re.escape(family)}_x(\d+)", n)))
    if drives:
        raise FimoraError(f"unknown drive {drive} for {family}: valid drives are {', '.join(map(str, drives))}"
                          if drive is not None else
                          f"cell {name} needs a drive: --drive {' | '.join(map(str, drives))}")
    raise FimoraError(f"unknown cell '{name}': valid cells are {', '.join(sorted(REGISTRY))}")
