"""The two blocks, the two runs, and the cell policy: what is instantiated, what abc may map.

Cell policy (both runs use the same lists; in the kit run the fimora names are simply absent):

* Instantiated only, in DONT_USE_CELLS for yosys (abc, dfflibmap) and OpenROAD (resizer, CTS):
  the delay cells (tdc_dly_x1/x2, tdc_vfast/vslow -- else the resizer treats them as buffers,
  removes or resizes them), the sampling flop tdc_samp (else dfflibmap may pick it, having no
  reset, for ordinary registers; its placement is the measurement), the phase detectors bbpd_x1
  and pfd_x1 (a bbpd is a D flop to dfflibmap), the DCO stages dcostg_* and loads dcocap_*.
* Free for abc and the resizer: maj3 (a logic function: abc uses it for adder carries too),
  xorpd_x1/x2 (an XOR), ckbuf_x4/x8/x16 (buffers, also offered to CTS).
* Every instantiated leaf (instance name ``fix``/``fix2`` inside an fm_* wrapper) gets
  dont_touch in the flow, with all its signal nets, after global_connect so its power pins are
  connected.  Clocked leaves (CLOCKED) get theirs after CTS, which must connect their clock
  pins first, and their clock nets stay free.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .. import pdk as _pdk
from ..errors import FimoraError

RTL = _pdk.ROOT / "rtl"
RUNS = ("kit", "fimora")

FIMORA_CELLS = (
    "tdc_dly_x1", "tdc_dly_x2", "tdc_vfast", "tdc_vslow", "tdc_samp", "maj3",
    "ckbuf_x4", "ckbuf_x8", "ckbuf_x16", "pfd_x1", "bbpd_x1", "xorpd_x1", "xorpd_x2",
    "dcostg_x1", "dcostg_x2", "dcostg_x4", "dcocap_x1", "dcocap_x2", "dcocap_x4",
)
# placed by hand only: never chosen by abc, dfflibmap, the resizer or CTS
FIMORA_DONT_USE = (
    "tdc_dly_x1", "tdc_dly_x2", "tdc_vfast", "tdc_vslow", "tdc_samp", "pfd_x1", "bbpd_x1",
    "dcostg_x1", "dcostg_x2", "dcostg_x4", "dcocap_x1", "dcocap_x2", "dcocap_x4",
)
# kit cells that ORFS's platform already keeps out (platforms/ihp-sg13g2/config.mk)
KIT_DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")

# OpenROAD cannot reconnect any pin of a dont_touch instance (ODB-0370, RSZ-3006: no buffer
# can be inserted on such a net, no clock tree built to it), so every signal net of a kept
# leaf is dont_touch as well: the delay line, the ring nodes and the control nets into them
# stay as synthesised, and the resizer and CTS leave them alone.
# Clocked leaves (samplers, the bang-bang PD) are the exception: CTS must connect their clock
# pins first, so they and their non-clock nets get dont_touch after CTS (POST_CTS_TCL);
# before it they are only kept (yosys keep; the resizer can only swap a kit flop within its
# footprint, dfrbpq_1 <-> dfrbpq_2, and fimora's have no alternative).
CLOCKED = {
    "tdc_samp": ("CLK",), "bbpd_x1": ("FB",), "pfd_x1": ("REF", "FB"),
    "sg13g2_dfrbpq_1": ("CLK",), "sg13g2_dfrbp_1": ("CLK",),
}

TIEHI = ("sg13g2_tiehi", "L_HI")
TIELO = ("sg13g2_tielo", "L_LO")
MIN_BUF = ("sg13g2_buf_1", "A", "X")


@dataclass(frozen=True)
class Design:
    name: str
    period_ps: int            # the SDC clock period (abc -D)
    core_utilization: int     # ORFS floorplan
    place_density: float
    testbench: str
    sim_needs_kit: bool       # the testbench instantiates kit cells (Verilog from the kit)

    @property
    def rtl(self) -> Path:
        return RTL / f"{self.name}.v"

    @property
    def sdc(self) -> Path:
        return RTL / f"{self.name}.sdc"

    @property
    def tb(self) -> Path:
        return RTL / "tb" / self.testbench


DESIGNS = {
    "tdc32": Design("tdc32", 5000, 35, 0.60, "tb_tdc32.v", False),
    "dcoctl": Design("dcoctl", 10000, 35, 0.60, "tb_dcoctl.v", True),
}


def design(name: str) -> Design:
    try:
        return DESIGNS[name]
    except KeyError:
        raise FimoraError(f"unknown block '{name}': valid blocks are {', '.join(DESIGNS)}") from None


def run_name(name: str) -> str:
    if name not in RUNS:
        raise FimoraError(f"unknown run '{name}': valid runs are {', '.join(RUNS)} (or both)")
    return name


def cells_rtl(run: str) -> Path:
    return RTL / f"cells_{run}.v"


def models() -> Path:
    return RTL / "models" / "fimora_models.v"


def flow_home() -> Path:
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "Makefile").is_file() or not (p / "platforms/ihp-sg13g2/config.mk").is_file():
        raise FimoraError(f"ORFS not found at {p}: set FLOW_HOME to OpenROAD-flow-scripts' flow/ folder")
    return p


def platform_dir() -> Path:
    return flow_home() / "platforms" / "ihp-sg13g2"


def kit_liberty() -> Path:
    """The typ Liberty ORFS times the kit cells with (platforms/ihp-sg13g2/lib, read in place).
    Synthesis and STA use the same file so their numbers compare with the flow's."""
    p = platform_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not p.is_file():
        raise FimoraError(f"kit Liberty {p} not found: check FLOW_HOME")
    return p


def kit_verilog(pdk=None) -> Path:
    return _pdk.stdcell(pdk) / "verilog" / "sg13g2_stdcell.v"


def kit_cdl(pdk=None) -> Path:
    return _pdk.stdcell(pdk) / "cdl" / "sg13g2_stdcell.cdl"


# ---- the fimora cells' views, as the cell generator will leave them ---------------------------
def fimora_lib() -> Path:
    return _pdk.ROOT / "lib" / "fimora_typ.lib"


def fimora_lef(cell: str) -> Path:
    return _pdk.ROOT / "lef" / f"{cell}.lef"


def fimora_gds(cell: str) -> Path:
    return _pdk.BUILD / "cells" / cell / f"{cell}.gds"


def fimora_cdl(cell: str) -> Path:
    """The cell's CDL for block LVS: build/cells/<cell>/<cell>.cdl (beside its GDS)."""
    return _pdk.BUILD / "cells" / cell / f"{cell}.cdl"


def rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(_pdk.ROOT))
    except ValueError:
        return str(p)


def require(paths, what: str = "run (b)") -> None:
    """One line naming every missing file of the fimora cells' views."""
    missing = [p for p in paths if not Path(p).is_file()]
    if missing:
        names = ", ".join(rel(p) for p in missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise FimoraError(f"{names} not found: run make (cells) first ({what} needs the fimora cells' views)")


def run_dir(design_name: str, run: str, *parts) -> Path:
    return _pdk.build_dir("block", design_name, run, *parts)
