"""ngspice with the kit's models: corners, one batch session per deck, measure parsing.

One session per sweep or per corner is the rule (models load once; the loop runs in .control),
so callers build one deck and run it here once.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import pdk as _pdk
from .errors import FimoraError


@dataclass(frozen=True)
class Corner:
    name: str
    section: str      # section of cornerMOSlv.lib
    vdd: float
    temp: float
    lib_name: str     # the kit Liberty of the same corner, for comparison


# The kit Liberty corners at 1.2 V nominal (sg13g2_stdcell_<...>.lib).
CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise FimoraError(f"unknown corner '{name}': valid corners are {', '.join(CORNERS)}") from None


def corners(names: str) -> list:
    """'typ,slow' -> [Corner, Corner]."""
    return [corner(n.strip()) for n in names.split(",") if n.strip()]


def spiceinit(pdk=None) -> str:
    """Our own .spiceinit (written, not copied): the kit's OSDI device models and its model path."""
    k = _pdk.kit(pdk)
    osdi = k / "libs.tech/ngspice/osdi"
    lines = [f"set sourcepath = ( {k / 'libs.tech/ngspice/models'} )", "set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi '{osdi / f}'" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def header(c: Corner, pdk=None) -> str:
    """Model and condition lines for a deck at corner c (VDD is a parameter `vdd`)."""
    lib = _pdk.ngspice_models(pdk) / "cornerMOSlv.lib"
    return (f"* corner {c.name}: {c.section} {c.vdd} V {c.temp} C\n"
            f".lib '{lib}' {c.section}\n.param vdd={c.vdd}\n.temp {c.temp}\n"
            f".option savecurrents=0\n")


@dataclass
class Result:
    stdout: str
    seconds: float
    deck: Path

    def measures(self) -> dict:
        return parse_measures(self.stdout)


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.M)
_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)


def parse_measures(text: str) -> dict:
    """`name = value` lines as ngspice prints .measure results, and `RESULT name value` echo lines."""
    out = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}
    for m in _RESULT.finditer(text):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            out[m.group(1)] = float("nan")
    return out


def run(deck: str, name: str = "deck", workdir: Path | None = None, timeout: float = 3600, pdk=None) -> Result:
    """Run one ngspice batch session on `deck` in its own folder; fail loudly on a simulator error."""
    ng = _pdk.tool("ngspice")
    workdir = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix=f"{name}.", dir=_pdk.build_dir("spice")))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit(pdk))
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(_pdk.kit(pdk).parent), PDK=_pdk.PDK_NAME, OMP_NUM_THREADS="1")
    t0 = time.time()
    p = subprocess.run([ng, "-b", path.name], cwd=workdir, env=env, capture_output=True, text=True, timeout=timeout)
    dt = time.time() - t0
    out = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(out)
    fatal = re.search(r"(?im)^(error[: ].*|.*fatal.*|.*could not find.*|.*singular matrix.*|.*timestep too small.*)$", out)
    if p.returncode != 0 or fatal:
        line = fatal.group(0).strip() if fatal else f"exit status {p.returncode}"
        raise FimoraError(f"ngspice failed on {path}: {line} (log {workdir / (name + '.log')})")
    return Result(out, dt, path)
