# fimora

A layout synthesiser for the timing cells that all-digital PLLs and TDCs on IHP SG13G2 keep
hand-drawing: phase detectors, tri-state DCO stages and switched loads, rise/fall-matched delay
cells, a vernier pair, a sampling flop, a majority-3 bubble corrector and clock buffers.
Built on `klayout.db`; every dimension comes from the kit's own DRC rule values.

## Set-up and use (on a `chip` machine, from a clean clone)

```sh
make          # 1. set up (.venv from pyproject.toml) and build the library (GDS into build/, views, lib/, reports)
make test     # 2. run the tests (what CI runs: .ci/run)
```

`make` needs `$PDK_ROOT` (default `/opt/pdk`) holding `ihp-sg13g2`, and the EDA tools that a
`chip` machine has on PATH (klayout, ngspice, magic, yosys, openroad, sta, iverilog). It runs, in
order: `rules`, `grid`, `ratios-check` (the sizing recomputed and compared with the committed
values), `cells` (all 19 cells and their views), `check` (kit DRC and LVS of every cell, abutment
arrays), `char` (Liberty at typ, slow, fast from the extracted netlists), `views` (Verilog specify
delays from the new Liberty) and `reports` (SPICE proofs, kit comparison, datasheets).
`make block` then runs both blocks (kit cells only, and with the fimora cells) through synthesis,
STA, ORFS, kit DRC/LVS and the extracted-ngspice delay-line check.

## The cells

| family | cells | what for |
|---|---|---|
| delay | `tdc_dly_x1`, `tdc_dly_x2` | TDC delay line, rise = fall after extraction |
| vernier | `tdc_vfast`, `tdc_vslow` | vernier pair: same footprint, a designed step of a few ps |
| flop | `tdc_samp` | TDC sampling flop (sense-amplifier), setup for D rising = D falling |
| logic | `maj3` | bubble corrector |
| clock | `ckbuf_x4`, `ckbuf_x8`, `ckbuf_x16` | clock buffers, rise = fall |
| phase detectors | `pfd_x1`, `bbpd_x1`, `xorpd_x1`, `xorpd_x2` | PFD without dead zone, bang-bang, XOR with symmetric A/B arcs |
| DCO | `dcostg_x1/x2/x4`, `dcocap_x1/x2/x4` | tri-state ring stages, binary-weighted switched loads |

Results: `reports/signoff.md` (DRC/LVS/abutment), `reports/cells.md` (SPICE proofs),
`reports/compare_kit.md` (beside the kit cells, from the two Liberty files), `reports/char_kit.md`
(the characteriser checked on kit cells), `reports/ratios.md` (beta and stage ratio),
`reports/block_*.md` (the blocks), `docs/datasheets/` (one page per cell).

## Commands

| command | does |
|---|---|
| `fimora rules [--pdk DIR]` | the kit's DRC rule values as JSON, named as the decks report them |
| `fimora grid [--row-md]` | Metal1/Metal2 pitch table, the chosen pitches, the 3.78 x 0.48 row (`docs/row.md`) |
| `fimora ratio [--fo3 inv,nand2,nor2] [--corner typ] [--range 1.0:2.5:0.05]`, `fimora stage [--fo3 buf,and2] [--range 1.0:4.0:0.25] [--tolerance 5]` (`--write`, `--check`) | library beta (Wp/Wn) and stage ratio from FO3 sweeps in ngspice; committed in `sizing/ratios.json` and `reports/ratios.md` (`make ratios`), checked by `make ratios-check` |
| `fimora cell NAME\|all [--drive N]` | generate a cell: GDS in `build/cells/`, CDL (from the sizing), LEF, Verilog with specify (committed in `cdl/`, `lef/`, `verilog/`) |
| `fimora check [CELLS]` | sign-off: kit DRC (`--no_density`, extra rules on) and kit LVS (verdict read from its log), abutment arrays; `reports/signoff.md` |
| `fimora proof [BENCHES] [--md reports/cells.md]` | SPICE proofs: function, rise/fall, XOR arc symmetry, DCO ring and load steps, vernier step, setup/hold, BBPD aperture, PFD dead zone |
| `fimora balance [CELLS] --write\|--check` | the PMOS scale that makes rise = fall on the extracted layout (`sizing/balance.json`; about an hour, not part of `make`) |
| `fimora char [--kit CELLS \| --cells CELLS] [--corners typ,slow,fast]` | characterise on extracted netlists (NLDM 7x7 delay/transition/power, pin caps, leakage, setup/hold, pulse width, tri-state) in one ngspice session per corner; all cells: `lib/fimora_<corner>.lib` |
| `fimora block tdc32\|dcoctl [--run kit\|fimora\|both] [--steps ...]` | a block (32-stage TDC, DCO controller) from `rtl/`: Icarus testbench, yosys with kit cells only and with the fimora cells (fails if none is mapped), OpenSTA, ORFS, kit DRC and LVS, extracted ngspice of the routed delay line, into `build/block/` (`make block-kit`, `make block`) |

## Layout of the repository

- `fimora/` the package, one module per concern: `rules` (kit rule values), `grid` (pitches),
  `row` (row architecture), `sizing` (beta and stage ratio), `balance` (rise = fall), `layout/`
  (tech from rules, primitives, PCells, placement, maze router, assembly), `cells/` (one file per
  cell family), `views/` (LEF, Verilog, datasheets), `signoff` (kit DRC/LVS, arrays), `extract`
  (Magic, kpex), `bench`/`proofs` (SPICE benches), `char/` (characterisation and Liberty),
  `block/` (the block flow), `spice` (ngspice with the kit models and corners), `pdk` (paths, tools).
- `tests/` ordered from foundations up (rules, grid, row, sizing, primitives, sign-off, SPICE
  proofs, characterisation, Liberty, blocks); `docs/`; `reports/` (measured results, each naming
  the command that made it).
- Build output (GDS, run folders, extraction) goes to `build/` and is never committed.

## CI time

`make test` (what `.ci/run` calls) runs every test, the long ones included (marked `slow`): the
sign-off of all 19 cells in kit DRC and LVS with their abutment arrays, every cell's SPICE proof,
rise = fall on the extracted layouts, the sizing recomputed, the characteriser checked on kit
cells, three cells re-characterised against the committed Liberty, and both tdc32 runs (kit cells
only, and with the fimora cells) through ORFS, kit DRC/LVS and the extracted-ngspice delay line.
Measured on a clean clone pinned to 2 cores (`taskset -c 0,1 make test`, 2026-12-16): 45 minutes
(132 tests), within CI's 90. The library build itself (`make`: characterisation at three corners,
the reports) and the dcoctl flows stay out of CI; on 8 cores `fimora char` takes 21 minutes.
