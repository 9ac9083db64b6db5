# fimora

A layout synthesiser for the timing cells that all-digital PLLs and TDCs on IHP SG13G2 keep
hand-drawing: phase detectors, tri-state DCO stages and switched loads, rise/fall-matched delay
cells, a vernier pair, a sampling flop, a majority-3 bubble corrector and clock buffers.
Built on `klayout.db`; every dimension comes from the kit's own DRC rule values.

## Set-up and use (on a `chip` machine, from a clean clone)

```sh
make          # 1. set up (.venv from pyproject.toml) and build the library into build/
make test     # 2. run the tests (what CI runs: .ci/run)
```

`make` needs `$PDK_ROOT` (default `/opt/pdk`) holding `ihp-sg13g2`, and the EDA tools that a
`chip` machine has on PATH (klayout, ngspice, magic, yosys, openroad, sta, iverilog).

## Commands

| command | does |
|---|---|
| `fimora rules [--pdk DIR]` | the kit's DRC rule values as JSON, named as the decks report them |
| `fimora grid [--row-md]` | Metal1/Metal2 pitch table, the chosen pitches, the 3.78 x 0.48 row (`docs/row.md`) |
| `fimora char [--kit CELLS \| --cells CELLS] [--corners typ,slow,fast]` | characterise cells (NLDM 7x7 delay/transition/power, pin caps, leakage, setup/hold, pulse width, tri-state) in one ngspice session per corner into `build/char/<kit\|fimora>char_<corner>.lib`; no selector = all fimora cells (`reports/char_kit.md`) |
| `fimora block tdc32\|dcoctl [--run kit\|fimora\|both] [--steps ...]` | a block (32-stage TDC, DCO controller) from `rtl/`: Icarus testbench, yosys with kit cells only and with the fimora cells (fails if none is mapped), OpenSTA, ORFS, kit DRC and LVS, into `build/block/` (`make block-kit`, `make block`) |
| `fimora ratio [--fo3 inv,nand2,nor2] [--corner typ] [--range 1.0:2.5:0.05]`, `fimora stage [--fo3 buf,and2] [--range 1.0:4.0:0.25] [--tolerance 5]` (`--write`, `--check`) | library beta (Wp/Wn) and stage ratio from FO3 sweeps in ngspice; committed in `sizing/ratios.json` and `reports/ratios.md` (`make ratios`), checked by `make ratios-check` |

## Layout of the repository

- `fimora/` the package, one module per concern: `rules` (kit rule values), `grid` (pitches),
  `row` (row architecture), `spice` (ngspice with the kit models and corners), `pdk` (paths, tools).
- `tests/` ordered from foundations up; `docs/` (row architecture); `reports/` (measured results,
  each naming the command that made it).
- Build output (GDS, run folders, extraction) goes to `build/` and is never committed.
