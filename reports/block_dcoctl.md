# Block dcoctl: kit run and fimora run side by side

Written by `make block-report` (`python -m fimora.block.report`, or `fimora block <design> --steps report`) from `build/block/dcoctl/{kit,fimora}/summary.json`. A run without a summary is marked "not run"; "—" is a value the summary does not hold.

- kit: summary of 2026-12-16 08:01:15
- fimora: summary of 2026-12-16 08:25:39

## Area, cells, timing

|  | kit (kit cells only) | fimora (fimora cells added) |
|---|---|---|
| synthesis area (um²) | 3168 | 3148 |
| synthesis cells | 239 | 219 |
| routed cell area (um², no fill/decap) | 3409 | — |
| routed cells (no fill/decap) | 268 | — |
| die / core area (um²) | 16936 / 8578 | — |
| utilisation | 40% | — |
| fimora cell `bbpd_x1` | 0 | 1 (1 inst., 0 mapped); routed — |
| fimora cell `ckbuf_x4` | 0 | 1 (1 inst., 0 mapped); routed — |
| fimora cell `dcocap_x1` | 0 | 4 (4 inst., 0 mapped); routed — |
| fimora cell `dcocap_x2` | 0 | 4 (4 inst., 0 mapped); routed — |
| fimora cell `dcocap_x4` | 0 | 4 (4 inst., 0 mapped); routed — |
| fimora cell `dcostg_x1` | 0 | 28 (28 inst., 0 mapped); routed — |
| fimora cell `dcostg_x2` | 0 | 4 (4 inst., 0 mapped); routed — |
| fimora cell `maj3` | 0 | 9 (0 inst., 9 mapped); routed — |
| setup WS, synthesis (ns) | +7.665 | +7.482 |
| hold WS, synthesis (ns) | +0.292 | +0.294 |
| setup WS, routed + RCX (ns) | +7.188 | — |
| hold WS, routed + RCX (ns) | +0.323 | — |
| TNS, routed (ns) | 0.000 | — |
| kit DRC / LVS | PASS / PASS | — / — |
