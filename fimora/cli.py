"""The `fimora` command: one subcommand per job (rules, grid, ratio, stage, cell, check, char, block)."""
from __future__ import annotations

import sys

import click

from .errors import FimoraError


class _Group(click.Group):
    """Turn FimoraError (bad input, missing kit or tool) into one line and exit status 2."""

    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except FimoraError as e:
            click.echo(f"fimora: error: {e}", err=True)
            sys.exit(2)


@click.group(cls=_Group)
@click.version_option(package_name="fimora")
def main():
    """fimora: PLL/TDC timing cells for IHP SG13G2, drawn from the kit's own rule values."""


pdk_option = click.option("--pdk", type=click.Path(), default=None,
                          help="kit folder (default: $PDK_ROOT/ihp-sg13g2)")


@main.command()
@pdk_option
def rules(pdk):
    """Print the kit's DRC rule values as JSON (name as the deck reports it, value in um, description)."""
    from . import pdk as _pdk, rules as _rules
    r = _rules.parse(_pdk.drc_decks(pdk))
    click.echo(r.to_json(), nl=False)
    for p in r.problems:
        click.echo(f"fimora rules: table/deck {p}", err=True)
    if r.missing:
        raise FimoraError(f"{len(r.missing)} rule key(s) used in the decks are absent from the value table (listed above)")


@main.command()
@pdk_option
@click.option("--row-md", is_flag=True, help="print docs/row.md (the row architecture) instead")
def grid(pdk, row_md):
    """Pitch table for Metal1/Metal2, the chosen track pitches and the row (height, site)."""
    from . import grid as _grid, row as _row, rules as _rules
    r = _rules.load(pdk)
    click.echo(_row.markdown(r) if row_md else _grid.report(r), nl=not row_md)


# Later subcommands (ratio, stage, cell, check, char, block) are added below, one per module.


# --- sizing (issue 4): library beta and stage ratio from FO3 chains -------------------------------

def _sizing_check(kind: str, fresh_fn):
    from . import sizing as _s
    committed = _s.load().get(kind)
    if committed is None:
        raise FimoraError(f"{_s.RATIOS_JSON} has no {kind} section: run `make ratios`")
    click.echo(f"fimora {kind} --check: recomputing with the committed parameters "
               f"({committed['command']})", err=True)
    fresh = fresh_fn(committed)
    diffs = _s.differences(committed, fresh)
    click.echo(f"ngspice {fresh['ngspice_seconds']} s ({fresh['wall_seconds']} s wall)", err=True)
    if diffs:
        for d in diffs:
            click.echo(f"  {d}", err=True)
        click.echo(f"fimora: {kind} check FAILED: {len(diffs)} difference(s) from {_s.RATIOS_JSON.name}", err=True)
        sys.exit(1)
    click.echo(f"{kind} check passed: chosen {committed['chosen']:g} and all {len(committed['rows'])} rows "
               f"equal the committed values")


@main.command()
@click.option("--fo3", "cells", default="inv,nand2,nor2", show_default=True,
              help="cells in FO3 chains (inv, nand2, nor2; gates as inverters)")
@click.option("--corner", default="typ", show_default=True, help="typ, slow or fast")
@click.option("--range", "rng", default="1.0:2.5:0.05", show_default=True, help="Wp/Wn sweep START:STOP:STEP")
@click.option("--write", is_flag=True, help="store as the library beta in sizing/ratios.json (and reports/ratios.md)")
@click.option("--check", is_flag=True, help="recompute the committed sweep and fail if anything differs")
def ratio(cells, corner, rng, write, check):
    """Beta ratio (Wp/Wn): FO3 sweeps of inv/nand2/nor2, per-cell loss, the library's pick."""
    from . import sizing as _s
    if check:
        return _sizing_check("beta", lambda c: _s.compute_beta(c["cells"], c["corner"], c["range"], c["command"]))
    from . import spice as _sp
    spice_corner = _sp.corner(corner)
    cmd = f"fimora ratio --fo3 {cells} --corner {spice_corner.name} --range {rng}"
    t = _s.compute_beta(cells, corner, rng, cmd)
    click.echo(f"# {cmd}\n# corner {corner}: {spice_corner.section} {spice_corner.vdd} V {spice_corner.temp:g} C; "
               f"rule: {t['rule']}\n")
    click.echo(_s.format_table(t, "beta"))
    click.echo(f"ngspice {t['ngspice_seconds']} s in {len(t['cells'])} session(s), {t['wall_seconds']} s wall")
    if write:
        click.echo(f"written {_s.save('beta', t)}", err=True)


@main.command()
@click.option("--fo3", "cells", default="buf,and2", show_default=True,
              help="two-stage cells in FO3 chains (buf, and2, or2)")
@click.option("--corner", default="typ", show_default=True, help="typ, slow or fast")
@click.option("--range", "rng", default="1.0:4.0:0.25", show_default=True,
              help="stage ratio Wp_out/Wp_in sweep START:STOP:STEP")
@click.option("--beta", type=float, default=None, help="output-stage Wp/Wn (default: the committed library beta)")
@click.option("--tolerance", type=float, default=5.0, show_default=True,
              help="largest worst-cell performance loss (%) the pick may cost")
@click.option("--write", is_flag=True, help="store as the library stage ratio in sizing/ratios.json")
@click.option("--check", is_flag=True, help="recompute the committed sweep and fail if anything differs")
def stage(cells, corner, rng, beta, tolerance, write, check):
    """Stage ratio (Wp_out/Wp_in): FO3 sweeps of buf/and2, loss and power gain, the library's pick."""
    from . import sizing as _s, spice as _sp
    if check:
        def fresh(c):
            lib_beta = _s.load()["beta"]["chosen"]
            return _s.compute_stage(c["cells"], c["corner"], c["range"], lib_beta, c["tolerance_pct"], c["command"])
        return _sizing_check("stage", fresh)
    co = _sp.corner(corner)
    if beta is None:
        committed = _s.load()
        if "beta" not in committed:
            raise FimoraError(f"{_s.RATIOS_JSON} has no beta section: run `fimora ratio --write` first or pass --beta")
        beta = committed["beta"]["chosen"]
    cmd = f"fimora stage --fo3 {cells} --corner {co.name} --range {rng} --tolerance {tolerance:g}"
    t = _s.compute_stage(cells, corner, rng, beta, tolerance, cmd)
    click.echo(f"# {cmd} (beta {beta:g})\n# corner {corner}: {co.section} {co.vdd} V {co.temp:g} C; "
               f"rule: {t['rule']}\n# power: {t['power']}\n")
    click.echo(_s.format_table(t, "stage"))
    click.echo(f"ngspice {t['ngspice_seconds']} s in {len(t['cells'])} session(s), {t['wall_seconds']} s wall")
    if write:
        click.echo(f"written {_s.save('stage', t)}", err=True)


# --- balance: rise = fall sizing of the matched cells ----------------------------------------------

@main.command()
@click.argument("cells", required=False)
@click.option("--write", is_flag=True, help="store in sizing/balance.json")
@click.option("--check", is_flag=True, help="recompute and fail if sizing/balance.json differs")
def balance(cells, write, check):
    """PMOS scale kp that makes rise = fall for each matched cell (FO4, 50 ps, typ)."""
    from . import balance as _b
    names = cells.split(",") if cells else _b.matched_cells()
    from . import cells as _cells
    for n in names:
        _cells.get(n)
    progress = lambda m: click.echo(m, err=True)
    if check:
        committed = _b.load()
        fresh = _b.compute(names, progress)
        bad = [f"{n}: committed kp {committed['cells'].get(n, {}).get('kp')}, now {fresh['cells'].get(n, {}).get('kp')}"
               for n in names if committed["cells"].get(n, {}).get("kp") != fresh["cells"].get(n, {}).get("kp")]
        for b in bad:
            click.echo(f"  {b}", err=True)
        if bad:
            click.echo(f"fimora: balance check FAILED: {len(bad)} cell(s) differ from {_b.PATH.name}", err=True)
            sys.exit(1)
        click.echo(f"balance check passed: {len(names)} cells equal the committed kp")
        return
    data = _b.compute(names, progress)
    for n, r in data["cells"].items():
        e, c = r["extracted"], r["cdl"]
        click.echo(f"{n:12} kp {r['kp']:.4f}  extracted rise {e['rise_ps']:.2f} fall {e['fall_ps']:.2f} ps "
                   f"({e['mismatch_pct']:.2f} %)  CDL rise {c['rise_ps']:.2f} fall {c['fall_ps']:.2f} ps ({c['mismatch_pct']:.2f} %)")
    for f in data["failed"]:
        click.echo(f"fimora: balance failed for {f}", err=True)
    if write:
        old = _b.load()
        old.setdefault("cells", {}).update(data["cells"])
        old["method"] = data["method"]
        _b.save(old)
        click.echo(f"written {_b.PATH}", err=True)
    if data["failed"]:
        sys.exit(1)


@main.command()
@click.argument("design")
@click.option("--run", "run_", type=click.Choice(["kit", "fimora", "both"]), default="both", show_default=True,
              help="kit: kit cells only; fimora: fimora cells added (needs their views)")
@click.option("--steps", default="sim,synth,sta,flow,drc,lvs,xsim,report", show_default=True,
              help="comma list of sim, synth, sta, flow, drc, lvs, xsim (extracted ngspice of the routed line), report")
@click.option("--cores", type=int, default=2, show_default=True,
              help="NUM_CORES for ORFS (2 beat 8 on these small blocks: reports/block_flow.md)")
@click.option("--lib", "libs", multiple=True, type=click.Path(),
              help="extra Liberty for run fimora (default lib/fimora_typ.lib); repeatable")
@click.option("--kit-dly", type=click.Choice(["buf1", "dlygate"]), default="buf1", show_default=True,
              help="kit run's delay-line cell: sg13g2_buf_1 or sg13g2_dlygate4sd1_1")
def block(design, run_, steps, cores, libs, kit_dly):
    """Build block DESIGN (tdc32, dcoctl): testbench, synthesis, STA, ORFS, kit DRC and LVS."""
    from .block import run as _run
    runs = ["kit", "fimora"] if run_ == "both" else [run_]
    _run.run_block(design, runs, _run.parse_steps(steps), cores=cores, libs=list(libs), kit_dly=kit_dly,
                   echo=lambda s: click.echo(s))


# --- cell: generate one cell and its views -------------------------------------------------------

@main.command()
@click.argument("name")
@click.option("--drive", type=int, default=None, help="drive strength, for a family name (ckbuf --drive 8)")
@click.option("--no-views", is_flag=True, help="build/ only: do not write the committed cdl/, lef/, verilog/")
def cell(name, drive, no_views):
    """Generate a cell (NAME, or 'all'): GDS in build/cells/, CDL, LEF, Verilog with specify."""
    from . import cells as _cells, pdk as _pdk
    from .views import cellviews
    if name == "all":
        from concurrent.futures import ProcessPoolExecutor, as_completed
        names = _cells.names()
        with ProcessPoolExecutor(max_workers=_pdk.cpus()) as ex:
            futs = {ex.submit(cellviews.build_cell_summary, n, not no_views): n for n in names}
            click.echo(f"fimora cell: generating {len(names)} cells", err=True)
            for i, f in enumerate(as_completed(futs), 1):
                n, sites, secs = f.result()
                click.echo(f"[{i}/{len(names)}] {n}: {sites} sites ({secs:.0f} s)", err=True)
        return
    _cells.get(name, drive)          # bad name or drive: one line before any work
    click.echo(f"fimora cell: generating {name}{'' if drive is None else f' --drive {drive}'}", err=True)
    r = cellviews.build_cell(name, drive, views=not no_views)
    click.echo(f"{r['cell'].name}: {r['sites']} sites ({r['width']:.2f} x 3.78 um)")
    for k in ("gds", "cdl_committed", "lef_committed", "verilog_committed"):
        if k in r:
            click.echo(f"  {k.split('_')[0]:8} {r[k]}")


# --- proof: the SPICE proof of each cell -----------------------------------------------------------

@main.command(context_settings={"ignore_unknown_options": True})
@click.argument("benches", nargs=-1)
@click.option("--md", type=click.Path(), default=None,
              help="also write this Markdown table (reports/cells.md), with the last `fimora check`'s sign-off")
def proof(benches, md):
    """SPICE proofs of the cells (function, rise/fall, vernier step, setup/hold, PFD dead zone, ...)."""
    from . import proofs
    bad = [b for b in benches if b not in proofs.BENCHES]
    if bad:
        raise FimoraError(f"unknown bench(es) {', '.join(bad)}: valid benches are {', '.join(proofs.BENCHES)}")
    proofs.main(list(benches) + (["--md", md] if md else []))


# --- check: the sign-off gate ---------------------------------------------------------------------

@main.command()
@click.argument("cells", required=False)
@click.option("--no-arrays", is_flag=True, help="cells alone only")
@click.option("--jobs", type=int, default=0, help="parallel processes (default: all cores)")
def check(cells, no_arrays, jobs):
    """Kit DRC and LVS of every cell (or CELLS, comma separated), then abutment arrays in DRC."""
    from . import cells as _cells, pdk as _pdk, signoff
    names = cells.split(",") if cells else _cells.names()
    for n in names:
        _cells.get(n)
    click.echo(f"fimora check: {len(names)} cell(s), arrays {'off' if no_arrays else 'on'}", err=True)
    res = signoff.gate(names, arrays=not no_arrays, jobs=jobs, progress=lambda m: click.echo(m, err=True))
    command = "fimora check" + (f" {cells}" if cells else "") + (" --no-arrays" if no_arrays else "")
    text = signoff.report(res, command)
    full = not cells and not no_arrays
    path = _pdk.ROOT / "reports/signoff.md" if full else _pdk.BUILD / "signoff.md"
    _pdk.atomic_write(path, text)
    click.echo(text)
    click.echo(f"written {path}", err=True)
    if "FAILED" in text.splitlines()[-1]:
        sys.exit(1)


@main.command()
@pdk_option
@click.option("--kit", "kit_cells", default=None, metavar="CELLS",
              help="comma-separated kit cells (e.g. sg13g2_inv_1,sg13g2_dfrbp_1), netlists read in place")
@click.option("--cells", "fimora_cells", default=None, metavar="CELLS",
              help="comma-separated fimora cells (default: all fimora cells when --kit is not given)")
@click.option("--corners", default="typ", show_default=True, help="comma-separated corners (typ, slow, fast)")
@click.option("--out", "out_dir", type=click.Path(), default=None, help="output folder (default build/char)")
@click.option("--jobs", type=int, default=None, help="parallel corner processes (default: number of CPUs)")
def char(pdk, kit_cells, fimora_cells, corners, out_dir, jobs):
    """Characterise cells (NLDM 7x7, pin caps, power, leakage, setup/hold, pulse width) into Liberty."""
    from .char import cli as _charcli
    _charcli.main(pdk=pdk, kit_cells=kit_cells, fimora_cells=fimora_cells, corners=corners,
                 out_dir=out_dir, jobs=jobs)
