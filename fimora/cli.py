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
