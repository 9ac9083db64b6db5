# Block tdc32: kit run and fimora run side by side

Written by `make block-report` (`python -m fimora.block.report`, or `fimora block <design> --steps report`) from `build/block/tdc32/{kit,fimora}/summary.json`. A run without a summary is marked "not run"; "—" is a value the summary does not hold.

- kit: summary of 2026-12-16 07:49:36
- fimora: summary of 2026-12-16 07:57:24

## Area, cells, timing

|  | kit (kit cells only) | fimora (fimora cells added) |
|---|---|---|
| synthesis area (um²) | 4142 | 4238 |
| synthesis cells | 266 | 212 |
| routed cell area (um², no fill/decap) | 4560 | 4483 |
| routed cells (no fill/decap) | 315 | 231 |
| die / core area (um²) | 20676 / 11482 | 21038 / 11583 |
| utilisation | 40% | 39% |
| fimora cell `maj3` | 0 | 48 (30 inst., 18 mapped); routed 48 |
| fimora cell `tdc_dly_x1` | 0 | 32 (32 inst., 0 mapped); routed 32 |
| fimora cell `tdc_samp` | 0 | 32 (32 inst., 0 mapped); routed 32 |
| setup WS, synthesis (ns) | +2.349 | +2.291 |
| hold WS, synthesis (ns) | +0.325 | +0.489 |
| setup WS, routed + RCX (ns) | +2.101 | +2.001 |
| hold WS, routed + RCX (ns) | +0.380 | +0.530 |
| TNS, routed (ns) | 0.000 | 0.000 |
| kit DRC / LVS | PASS / PASS | PASS / PASS |

## Delay line (tdc32)

Per-stage delay = difference of successive tap arrivals (tap i = output of line cell i), 31 stages; statistics over those 31 (sigma: sample standard deviation). STA: OpenSTA on the routed netlist with the OpenRCX SPEF (typ Liberty), START given a 50 ps input transition. ngspice: extracted layout, see the notes below. The STOP skew is from STA only (the simulation holds STOP low).

| per-stage delay (ps) | kit STA | kit ngspice | fimora STA | fimora ngspice |
|---|---|---|---|---|
| START rise: mean | 66.1 | 84.0 | 96.3 | 102.2 |
| START rise: spread max−min | 17.2 | 21.9 | 14.5 | 17.6 |
| START rise: sigma | 2.7 | 3.8 | 2.6 | 3.7 |
| START rise: tap 31 arrival | 2123.6 | 2684.5 | 3089.3 | 3269.6 |
| START fall: mean | 65.1 | 81.5 | 97.8 | 104.4 |
| START fall: spread max−min | 14.3 | 18.9 | 17.9 | 21.2 |
| START fall: sigma | 2.2 | 3.2 | 3.2 | 4.4 |
| START fall: tap 31 arrival | 2093.6 | 2611.1 | 3132.5 | 3340.5 |
| rise/fall mismatch (|mean rise − mean fall|) | 1.0 | 2.5 | 1.4 | 2.3 |
| **LSB** (mean rising stage: the TDC times START's rising edge) | 66.1 | 84.0 | 96.3 | 102.2 |
| STOP skew across the 32 samplers | 6.2 | — | 4.5 | — |

- kit: ngspice on the Magic R+C extraction of the routed GDS, typ (mos_tt, 1.2 V, 25 C), START slew 50 ps (20-80 %), STOP low, supply ideal (20293 grid R/C, decap and filler devices dropped); 131 s (extraction 20 s, ngspice 111 s).
- fimora: ngspice on the Magic R+C extraction of the routed GDS, typ (mos_tt, 1.2 V, 25 C), START slew 50 ps (20-80 %), STOP low, supply ideal (19822 grid R/C, decap and filler devices dropped); 121 s (extraction 14 s, ngspice 107 s).

## Per-tap stage delay (ps)

Stage i = arrival at tap i − arrival at tap i−1. Plot: `block_tdc32_taps.png`.

![per-tap stage delay](block_tdc32_taps.png)

| stage | kit STA rise | kit STA fall | kit ngspice rise | kit ngspice fall | fimora STA rise | fimora STA fall | fimora ngspice rise | fimora ngspice fall |
|---|---|---|---|---|---|---|---|---|
| 1 | 67.7 | 66.5 | 85.0 | 82.4 | 100.7 | 103.0 | 108.9 | 112.8 |
| 2 | 64.9 | 64.0 | 81.9 | 79.5 | 97.5 | 99.1 | 104.8 | 107.1 |
| 3 | 63.9 | 63.4 | 82.6 | 80.7 | 95.0 | 96.1 | 100.4 | 102.3 |
| 4 | 67.8 | 66.6 | 88.1 | 85.1 | 97.7 | 99.7 | 103.8 | 106.8 |
| 5 | 67.4 | 66.0 | 86.0 | 83.1 | 96.5 | 97.9 | 102.3 | 104.4 |
| 6 | 65.5 | 64.6 | 82.5 | 80.3 | 94.2 | 95.2 | 98.9 | 100.5 |
| 7 | 63.9 | 63.3 | 80.4 | 78.4 | 94.3 | 95.3 | 98.7 | 100.5 |
| 8 | 66.5 | 65.5 | 84.9 | 82.6 | 94.3 | 95.3 | 98.7 | 100.4 |
| 9 | 67.3 | 66.0 | 87.3 | 84.3 | 94.9 | 96.1 | 99.4 | 101.3 |
| 10 | 66.1 | 65.1 | 84.6 | 82.2 | 95.2 | 96.5 | 99.6 | 101.5 |
| 11 | 65.0 | 64.2 | 81.9 | 79.8 | 95.0 | 96.2 | 99.4 | 101.1 |
| 12 | 64.4 | 63.7 | 80.4 | 78.5 | 95.7 | 97.1 | 100.7 | 102.9 |
| 13 | 66.2 | 65.2 | 83.4 | 81.4 | 96.7 | 98.3 | 101.9 | 104.1 |
| 14 | 67.1 | 65.9 | 85.9 | 83.0 | 100.1 | 102.4 | 107.6 | 110.9 |
| 15 | 67.4 | 66.1 | 86.0 | 83.2 | 99.5 | 101.5 | 106.9 | 109.7 |
| 16 | 73.6 | 71.4 | 92.8 | 89.0 | 102.6 | 105.6 | 111.1 | 115.3 |
| 17 | 70.2 | 68.2 | 89.5 | 85.8 | 100.8 | 103.0 | 109.7 | 112.8 |
| 18 | 65.4 | 64.5 | 81.4 | 79.3 | 96.4 | 97.6 | 102.8 | 104.7 |
| 19 | 65.7 | 64.9 | 83.2 | 81.1 | 94.7 | 95.9 | 100.7 | 102.6 |
| 20 | 66.9 | 65.8 | 86.9 | 83.9 | 98.1 | 100.2 | 104.9 | 108.0 |
| 21 | 68.5 | 67.0 | 89.3 | 85.9 | 97.5 | 99.1 | 103.3 | 105.4 |
| 22 | 65.2 | 64.2 | 83.1 | 80.4 | 96.5 | 98.0 | 103.0 | 105.1 |
| 23 | 63.6 | 63.1 | 81.4 | 79.6 | 96.0 | 97.3 | 102.3 | 104.6 |
| 24 | 66.6 | 65.6 | 84.4 | 81.9 | 95.7 | 96.9 | 100.6 | 102.5 |
| 25 | 66.6 | 65.5 | 84.3 | 81.7 | 94.7 | 95.7 | 99.1 | 100.9 |
| 26 | 65.2 | 64.4 | 82.4 | 80.1 | 95.9 | 97.5 | 101.3 | 103.7 |
| 27 | 64.9 | 64.1 | 81.6 | 79.6 | 95.7 | 96.8 | 101.0 | 102.7 |
| 28 | 64.6 | 63.8 | 81.2 | 79.3 | 94.9 | 96.1 | 99.7 | 101.6 |
| 29 | 68.5 | 67.2 | 86.3 | 83.6 | 95.7 | 97.0 | 101.0 | 103.1 |
| 30 | 66.7 | 65.4 | 84.5 | 81.7 | 95.2 | 96.5 | 101.5 | 103.7 |
| 31 | 56.4 | 57.1 | 70.9 | 70.1 | 88.1 | 87.8 | 93.4 | 94.1 |
