# Blocks tdc32 and dcoctl: kit run end to end, flow times (issue 7, first part)

Made by `fimora block tdc32 --run kit --cores N` and `fimora block dcoctl --run kit --cores N`
(N = 8 and 2), and `fimora block tdc32 --run kit --kit-dly dlygate --steps synth,sta,flow,drc,lvs`.
The numbers come from `build/block/<design>/<run>/summary.json`. Measured on the 8-core `chip`
machine while other sessions were running ngspice jobs on it (1-minute load average 4-10), so
wall times vary by about ±30 % between repeats. Each configuration ran twice; both runs are shown.

## What was run

| step | tool | result (kit run, both blocks) |
|---|---|---|
| sim | Icarus, `rtl/tb/tb_<design>.v`, fimora simulation models | tdc32: 203 intervals PASS; dcoctl: 1546 filter updates match the reference model, closed loop locks (code 19..21, target 20) |
| synth | yosys 0.69, kit Liberty (ORFS platform typ) | tdc32: 266 cells, 4142 um2; dcoctl: 239 cells, 3168 um2 |
| sta | OpenSTA on the yosys netlist | tdc32: setup WS +2.349 ns, hold WS +0.325 ns; dcoctl: +7.665 / +0.292 ns |
| flow | ORFS `finish`, our netlist as `SYNTH_NETLIST_FILES` | routed, filled, GDS |
| sta (routed) | OpenRCX (platform rules) SPEF + OpenSTA | tdc32: +2.101 / +0.380 ns; dcoctl: +7.188 / +0.323 ns, TNS 0 |
| drc | kit `run_drc.py --no_density` | PASS, no marker (both) |
| lvs | kit `run_lvs.py --run_mode=deep`, CDL = `write_cdl -include_fillers` + kit CDL | PASS, "Congratulations! Netlists match" (both) |

Every instantiated cell is still there after the flow: 32 line buffers and 32 samplers in tdc32.
dcoctl keeps 28 einvn_2, 4 einvn_4 and all 16 NAND2 gate loads, though the loads' outputs
are left open.

## Kit delay line: buf_1 or dlygate4sd1_1 (tdc32, after routing, RCX, typ)

| kit line cell | stage rise | stage fall | rise/fall mismatch | range (32 stages) | STOP spread over samplers |
|---|---|---|---|---|---|
| sg13g2_buf_1 (default, `--kit-dly buf1`) | 66.1 ps | 65.1 ps | 1.0 ps | 2.12 ns | 6.2 ps |
| sg13g2_dlygate4sd1_1 (`--kit-dly dlygate`) | 130.4 ps | 146.1 ps | 15.8 ps | 4.18 ns | 5.4 ps |

The dlygate numbers match the baseline in kit-facts.md (131/147 ps, 15-21 ps). buf_1 gives half
the step (twice the resolution) and rise/fall 16x closer, so it is the kit run's default.
Before routing (no wires), STA gives 60.5/60.6 ps for buf_1 and 123.2/140.2 ps for dlygate.

## Flow times (seconds, wall)

| design | cores | ORFS (make finish) | of which global place (2 steps) | global route | detailed route | kit DRC | kit LVS | whole command |
|---|---|---|---|---|---|---|---|---|
| tdc32 | 8 | 128 / 157 | 45 / 64 | 19 / 25 | 36 / 38 | 83 / 41 | 7 / 6 | 220 / 205 |
| tdc32 | 2 | 94 / 85 | 0.8 / 0.8 | 27 / 23 | 38 / 37 | 45 / 40 | 5 / 7 | 145 / 134 |
| dcoctl | 8 | 240 / 116 | 144 / 46 | 12 / 7 | 51 / 41 | 45 / 34 | 6 / 5 | 295 / 157 |
| dcoctl | 2 | 101 / 132 | 0.8 / 1.2 | 20 / 25 | 57 / 75 | 31 / 45 | 5 / 5 | 139 / 185 |

- **2 cores are as fast as 8 or faster for these blocks.** Global placement with 8 threads
  burns 120-150 CPU-seconds per step (20-70 s wall) on 240-270 cells. With 2 threads the same
  step takes under 1 s (`logs/.../3_*_place_gp*.log`, "Elapsed ... CPU time"). Routing gains
  little from 8 cores. So `--cores` defaults to 2, and so does `make block-kit`'s `BLOCK_CORES`.
- The slow pytest `test_tdc32_kit_run_routes_and_signs_off` runs the whole tdc32 kit command
  with 2 cores in 127 s. That is the only flow test in CI. dcoctl's flow runs with
  `make block-kit`, not in CI.
- The fast tests in `tests/test_70_block.py` (testbenches, mutants, synthesis, STA, the gate)
  take 4.5 s with `-n 4`.

## Run (b), the fimora cells

Run (b) is in `reports/block_tdc32.md` and `reports/block_dcoctl.md` (`fimora block <design> --run both`):
tdc32 with fimora cells routes in about 4.5 minutes on 2 cores and is clean in the kit DRC and LVS.
dcoctl with fimora cells synthesises and passes STA, but ORFS stops in pin access (DRT-0073) on
the EN pin of some dcostg_x1/x2 instances: the cell's only Via1 spot on EN lies past the pin's end,
next to the cell's own Metal2 (see the closing note of the issue; the cell router does not yet
reserve a Metal2 access point for each pin).
