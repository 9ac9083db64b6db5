"""One-page datasheet per cell, generated from its Liberty (typ and slow) and its layout:
function, pins and capacitances, area, a picture of the layout, delay vs load, key numbers.
PDF in build/datasheets/, a PNG of the page in docs/datasheets/ (committed, kept small)."""
from __future__ import annotations

import io
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .. import pdk as _pdk  # noqa: E402
from ..char import libparse  # noqa: E402

REF_SLEW_NS, REF_LOAD_PF = 0.05, 0.0115     # the kit comparison point: 50 ps, 11.5 fF


def _interp(i1, i2, rows, x, y):
    return libparse.interp((i1, i2, rows), x, y)


def cell_group(lib, name):
    return libparse.cell(lib, name)


def arcs(cell):
    return [(o, r, tt, tabs) for o, r, tt, _w, tabs in libparse.timing_tables(cell)]


def layout_png(gds: Path, cell: str) -> bytes | None:
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.load_layout(str(gds))
    v.load_layer_props(str(_pdk.klayout_tech() / "sg13g2.lyp"))
    ly = v.active_cellview().layout()
    v.select_cell(ly.cell(cell).cell_index(), 0)
    v.max_hier()
    v.zoom_fit()
    tmp = _pdk.build_dir("datasheets") / f".{cell}_layout.png"
    v.save_image(str(tmp), 700, 420)
    return tmp.read_bytes()


def render(name: str, libs: dict, gds: Path | None, description: str = "", sites: int | None = None,
           out_pdf: Path | None = None, out_png: Path | None = None):
    """libs: {'typ': library Group, 'slow': Group, ...}."""
    typ = cell_group(libs["typ"], name)
    if typ is None:
        raise ValueError(f"{name} is not in the typ Liberty")
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.06, 0.965, name, fontsize=20, weight="bold")
    import textwrap
    fig.text(0.06, 0.945, "\n".join(textwrap.wrap(description, 95)), fontsize=9, va="top")
    # function and pins
    lines = []
    for pin in typ.sub("pin"):
        d = pin.attr("direction", "").strip('"')
        fn = pin.attr("function", "")
        ts = pin.attr("three_state", "")
        cap = pin.attr("capacitance")
        rc, fc = pin.attr("rise_capacitance"), pin.attr("fall_capacitance")
        c = f"C {float(cap) * 1000:.2f} fF (rise {float(rc) * 1000:.2f}, fall {float(fc) * 1000:.2f})" if cap else ""
        f = f"= {fn.strip(chr(34))}" if fn else ""
        t = f", Z when {ts.strip(chr(34))}" if ts else ""
        lines.append(f"{pin.name:5} {d:6} {f}{t} {c}")
    for seq in typ.sub("ff") + typ.sub("latch"):
        lines.append(f"{seq.type} ({', '.join(seq.args)}): clocked_on {seq.attr('clocked_on', seq.attr('enable', ''))}, "
                     f"next_state {seq.attr('next_state', seq.attr('data_in', ''))}")
    area = float(typ.attr("area", 0))
    lines.append(f"area {area:.2f} um2" + (f" ({sites} sites of 0.48 x 3.78 um)" if sites else ""))
    leak = typ.attr("cell_leakage_power")
    if leak:
        unit = str(libs["typ"].attr("leakage_power_unit", "")).strip('"')
        lines.append(f"leakage (typ) {float(leak):.4g} {unit}")
    fig.text(0.06, 0.905, "\n".join(lines), fontsize=8.5, family="monospace", va="top")
    # layout picture
    png = layout_png(gds, name) if gds and Path(gds).exists() else None
    if png:
        ax = fig.add_axes([0.06, 0.56, 0.88, 0.26])
        ax.imshow(plt.imread(io.BytesIO(png)))
        ax.set_axis_off()
        ax.set_title("layout", fontsize=9)
    # delay vs load
    ax = fig.add_axes([0.09, 0.30, 0.84, 0.22])
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    k = 0
    for corner, style in (("typ", "-"), ("slow", "--")):
        cg = cell_group(libs[corner], name) if corner in libs else None
        if cg is None:
            continue
        for out, rel, tt, tabs in arcs(cg):
            if "constraint" in " ".join(tabs) or tt == "min_pulse_width":
                continue
            for key in ("cell_rise", "cell_fall"):
                if key not in tabs or tabs[key][1] is None:
                    continue
                i1, i2, rows = tabs[key]
                ys = [_interp(i1, i2, rows, REF_SLEW_NS, c) * 1000 for c in i2]
                ax.plot([c * 1000 for c in i2], ys, style, color=colors[k % len(colors)], label=f"{rel}->{out} {key} {corner}")
                k += 1
    ax.set_xlabel("load (fF)")
    ax.set_ylabel("delay (ps), input slew 50 ps")
    ax.grid(True, alpha=0.3)
    if k:
        ax.legend(fontsize=6.5, ncol=2)
    # key numbers
    rows_txt = [f"{'corner':6} {'arc':14} {'rise ps':>8} {'fall ps':>8} {'mism %':>7} {'tr ps':>7} {'tf ps':>7}"]
    for corner in ("typ", "slow"):
        cg = cell_group(libs[corner], name) if corner in libs else None
        if cg is None:
            continue
        for out, rel, tt, tabs in arcs(cg):
            if "cell_rise" in tabs and "cell_fall" in tabs:
                r = _interp(*tabs["cell_rise"], REF_SLEW_NS, REF_LOAD_PF) * 1000
                f = _interp(*tabs["cell_fall"], REF_SLEW_NS, REF_LOAD_PF) * 1000
                trn = [_interp(*tabs[t], REF_SLEW_NS, REF_LOAD_PF) * 1000 if t in tabs else float("nan")
                       for t in ("rise_transition", "fall_transition")]
                rows_txt.append(f"{corner:6} {rel + '->' + out:14} {r:8.1f} {f:8.1f} {200 * abs(r - f) / (r + f):7.2f} "
                                f"{trn[0]:7.1f} {trn[1]:7.1f}")
            for key in ("rise_constraint", "fall_constraint"):
                if key in tabs:
                    i1, i2, vals = tabs[key]
                    v = _interp(i1, i2, vals, REF_SLEW_NS, REF_SLEW_NS) * 1000
                    rows_txt.append(f"{corner:6} {tt + ' ' + key.split('_')[0]:30} {v:8.1f} ps ({rel} -> {out})")
    fig.text(0.06, 0.25, f"at input slew 50 ps, load 11.5 fF (constraints at 50 ps / 50 ps):\n" + "\n".join(rows_txt),
             fontsize=7.5, family="monospace", va="top")
    fig.text(0.06, 0.02, "fimora: generated from the cell's Liberty (extracted-netlist ngspice) and its layout",
             fontsize=7, color="gray")
    if out_pdf:
        out_pdf = Path(out_pdf)
        out_pdf.parent.mkdir(parents=True, exist_ok=True)
        tmp = out_pdf.with_name(f".{out_pdf.name}.tmp.pdf")
        fig.savefig(tmp)
        tmp.replace(out_pdf)
    if out_png:
        out_png = Path(out_png)
        out_png.parent.mkdir(parents=True, exist_ok=True)
        tmp = out_png.with_name(f".{out_png.name}.tmp.png")
        fig.savefig(tmp, dpi=60, metadata={"Software": None})
        # 64 colours: the page stays readable and small enough to commit
        from PIL import Image
        Image.open(tmp).convert("RGB").quantize(64).save(tmp, format="PNG", optimize=True)
        tmp.replace(out_png)
    plt.close(fig)


def main(argv=None) -> int:
    """python -m fimora.views.datasheet [CELL ...]: one page per cell from lib/fimora_{typ,slow}.lib
    and build/cells/<cell>/<cell>.gds; PDF in build/datasheets/, PNG in docs/datasheets/."""
    import argparse
    import sys
    from .. import cells as _cells
    ap = argparse.ArgumentParser(prog="python -m fimora.views.datasheet")
    ap.add_argument("cells", nargs="*", help="cells (default: every fimora cell)")
    a = ap.parse_args(argv)
    names = a.cells or _cells.names()
    libs = {}
    for corner in ("typ", "slow"):
        path = _pdk.ROOT / "lib" / f"fimora_{corner}.lib"
        if not path.exists():
            print(f"fimora: error: {path} not found: run `fimora char --corners typ,slow` first", file=sys.stderr)
            return 2
        libs[corner] = libparse.load(path)
    for i, n in enumerate(names, 1):
        c = _cells.get(n)
        gds = _pdk.BUILD / "cells" / n / f"{n}.gds"
        sites = None
        if gds.exists():
            from ..cells.charspec import _width
            from ..layout.tech import row
            sites = round(_width(n) / row().site)
        render(n, libs, gds if gds.exists() else None, c.description, sites,
               _pdk.build_dir("datasheets") / f"{n}.pdf", _pdk.ROOT / "docs" / "datasheets" / f"{n}.png")
        print(f"[{i}/{len(names)}] {n}: build/datasheets/{n}.pdf, docs/datasheets/{n}.png", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
