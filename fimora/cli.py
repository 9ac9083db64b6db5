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
