# Library sizing: beta and stage ratio

Made by `make ratios` (commands below), checked by `make ratios-check` (recomputes and compares exactly at the table resolution: delays 0.01 ps, power 0.001 uW, losses/gains 0.01 %). Method and rules: `fimora/sizing.py` docstring; values in `sizing/ratios.json`.

## Beta ratio (Wp/Wn)

Command: `fimora ratio --fo3 inv,nand2,nor2 --corner typ --range 1.0:2.5:0.05`

Corner typ (mos_tt, 1.2 V, 25 C); FO3, 7 cells, measured at cell 5; Wn = 0.74 um, L = 0.13 um, Wp = beta x Wn; sweep 1.0:2.5:0.05 (31 points); tran step 1 ps. nand2 has B tied to VDD, nor2 B to VSS, stacks unsized (series devices as wide as the inverter's). Avg = (rise + fall) / 2 at cell 5; loss = avg over the cell's own minimum - 1.

Rule: least worst-cell loss; ties: least mean loss, then smaller ratio. ngspice 149.8 s (60.8 s wall).

| Wp/Wn | inv avg ps | inv loss % | nand2 avg ps | nand2 loss % | nor2 avg ps | nor2 loss % | worst loss % | mean loss % |
|---|---|---|---|---|---|---|---|---|
| 1 | 62.53 | 3.17 | 81.22 | 0.05 | 105.88 | 9.66 | 9.66 | 4.29 |
| 1.05 | 62.08 | 2.43 | 81.18 | 0.00 | 104.60 | 8.34 | 8.34 | 3.59 |
| 1.1 | 61.70 | 1.80 | 81.22 | 0.05 | 103.47 | 7.17 | 7.17 | 3.01 |
| 1.15 | 61.40 | 1.30 | 81.34 | 0.20 | 102.48 | 6.14 | 6.14 | 2.55 |
| 1.2 | 61.16 | 0.91 | 81.50 | 0.39 | 101.61 | 5.24 | 5.24 | 2.18 |
| 1.25 | 60.97 | 0.59 | 81.72 | 0.67 | 100.84 | 4.44 | 4.44 | 1.90 |
| 1.3 | 60.82 | 0.35 | 81.98 | 0.99 | 100.16 | 3.74 | 3.74 | 1.69 |
| 1.35 | 60.72 | 0.18 | 82.28 | 1.36 | 99.56 | 3.12 | 3.12 | 1.55 |
| 1.4 | 60.66 | 0.08 | 82.62 | 1.77 | 99.04 | 2.58 | 2.58 | 1.48 |
| 1.45 **<** | 60.62 | 0.02 | 82.99 | 2.23 | 98.59 | 2.11 | 2.23 | 1.45 |
| 1.5 | 60.61 | 0.00 | 83.40 | 2.73 | 98.19 | 1.70 | 2.73 | 1.48 |
| 1.55 | 60.65 | 0.07 | 83.82 | 3.25 | 97.85 | 1.35 | 3.25 | 1.56 |
| 1.6 | 60.69 | 0.13 | 84.27 | 3.81 | 97.56 | 1.05 | 3.81 | 1.66 |
| 1.65 | 60.77 | 0.26 | 84.74 | 4.39 | 97.31 | 0.79 | 4.39 | 1.81 |
| 1.7 | 60.86 | 0.41 | 85.23 | 4.99 | 97.10 | 0.57 | 4.99 | 1.99 |
| 1.75 | 60.97 | 0.59 | 85.73 | 5.60 | 96.93 | 0.39 | 5.60 | 2.19 |
| 1.8 | 61.10 | 0.81 | 86.25 | 6.25 | 96.80 | 0.26 | 6.25 | 2.44 |
| 1.85 | 61.24 | 1.04 | 86.79 | 6.91 | 96.69 | 0.15 | 6.91 | 2.70 |
| 1.9 | 61.40 | 1.30 | 87.34 | 7.59 | 96.62 | 0.07 | 7.59 | 2.99 |
| 1.95 | 61.57 | 1.58 | 87.91 | 8.29 | 96.57 | 0.02 | 8.29 | 3.30 |
| 2 | 61.75 | 1.88 | 88.47 | 8.98 | 96.55 | 0.00 | 8.98 | 3.62 |
| 2.05 | 61.95 | 2.21 | 89.06 | 9.71 | 96.55 | 0.00 | 9.71 | 3.97 |
| 2.1 | 62.16 | 2.56 | 89.65 | 10.43 | 96.57 | 0.02 | 10.43 | 4.34 |
| 2.15 | 62.37 | 2.90 | 90.25 | 11.17 | 96.62 | 0.07 | 11.17 | 4.71 |
| 2.2 | 62.60 | 3.28 | 90.85 | 11.91 | 96.68 | 0.13 | 11.91 | 5.11 |
| 2.25 | 62.84 | 3.68 | 91.47 | 12.68 | 96.76 | 0.22 | 12.68 | 5.53 |
| 2.3 | 63.08 | 4.08 | 92.09 | 13.44 | 96.85 | 0.31 | 13.44 | 5.94 |
| 2.35 | 63.33 | 4.49 | 92.72 | 14.22 | 96.97 | 0.44 | 14.22 | 6.38 |
| 2.4 | 63.58 | 4.90 | 93.36 | 15.00 | 97.09 | 0.56 | 15.00 | 6.82 |
| 2.45 | 63.85 | 5.35 | 94.00 | 15.79 | 97.22 | 0.69 | 15.79 | 7.28 |
| 2.5 | 64.11 | 5.77 | 94.64 | 16.58 | 97.38 | 0.86 | 16.58 | 7.74 |

Each cell's own optimum: inv 1.5, nand2 1.05, nor2 2.
Choice: beta 1.45: least worst-cell loss 2.23 %, mean loss 1.45 %.

### Against the kit

Kit sg13g2_inv_1: Wn 0.74 / Wp 1.12 um, Wp/Wn = 1.51. fimora's library beta: **1.45** (-0.06 from the kit).

At the sweep point nearest the kit's ratio (1.5) the losses are: inv 0.00 %, nand2 2.73 %, nor2 1.70 % (worst 2.73 %, against 2.23 % at 1.45).
The inverter alone is fastest at 1.5, which is the kit's own ratio within the sweep step.

Why they differ: the kit's 1.51 is the inverter's own FO3 optimum (ours lands there too, above), while the library beta is one ratio for all three cells, chosen by the minimax rule: nand2 (series NMOS, here fastest at 1.05) pulls it down, nor2 (series PMOS, fastest at 2) pulls it up, and the worst of the three is least at 1.45. The inverter's minimum is shallow, so moving it off its optimum costs little (its loss at the chosen ratio is 0.02 %). Not modelled here: wiring and layout parasitics (schematic devices only), drive strengths above 1, other corners; the kit's Wp of 1.12 is also a drawn value on its 0.005 um grid.

## Stage ratio (Wp_out / Wp_in)

Command: `fimora stage --fo3 buf,and2 --corner typ --range 1.0:4.0:0.25 --tolerance 5`

Corner typ; output stage Wn = 0.74 um, Wp = beta x Wn with beta = 1.45 (from the section above); input stage both widths / stage ratio; sweep 1.0:4.0:0.25. Power: average supply power of the measured cell (both stages, its load included) over the transient; gain relative to the first ratio of the sweep.

Rule: largest worst-cell power gain among ratios with worst-cell loss <= 5 %; ties: smaller worst loss. ngspice 66.3 s (40.6 s wall).

| Wp_out/Wp_in | buf avg ps | buf loss % | buf uW | buf gain % | and2 avg ps | and2 loss % | and2 uW | and2 gain % | worst loss % | worst gain % |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 80.57 | 7.66 | 13.114 | 0.00 | 93.48 | 3.14 | 13.705 | 0.00 | 7.66 | 0.00 |
| 1.25 | 76.74 | 2.54 | 11.330 | 13.60 | 90.93 | 0.33 | 11.792 | 13.96 | 2.54 | 13.60 |
| 1.5 | 75.16 | 0.43 | 10.124 | 22.80 | 90.63 | 0.00 | 10.499 | 23.39 | 0.43 | 22.80 |
| 1.75 | 74.84 | 0.00 | 9.250 | 29.46 | 91.52 | 0.98 | 9.563 | 30.22 | 0.98 | 29.46 |
| 2 | 75.26 | 0.56 | 8.585 | 34.54 | 93.03 | 2.65 | 8.855 | 35.39 | 2.65 | 34.54 |
| 2.25 **<** | 76.13 | 1.72 | 8.061 | 38.53 | 94.85 | 4.66 | 8.300 | 39.44 | 4.66 | 38.53 |
| 2.5 | 77.25 | 3.22 | 7.639 | 41.75 | 96.79 | 6.80 | 7.854 | 42.69 | 6.80 | 41.75 |
| 2.75 | 78.50 | 4.89 | 7.290 | 44.41 | 98.69 | 8.89 | 7.488 | 45.36 | 8.89 | 44.41 |
| 3 | 79.77 | 6.59 | 6.999 | 46.63 | 100.43 | 10.81 | 7.182 | 47.60 | 10.81 | 46.63 |
| 3.25 | 81.00 | 8.23 | 6.751 | 48.52 | 101.95 | 12.49 | 6.924 | 49.48 | 12.49 | 48.52 |
| 3.5 | 82.12 | 9.73 | 6.539 | 50.14 | 103.18 | 13.85 | 6.703 | 51.09 | 13.85 | 50.14 |
| 3.75 | 83.11 | 11.05 | 6.356 | 51.53 | 104.05 | 14.81 | 6.512 | 52.48 | 14.81 | 51.53 |
| 4 | 83.91 | 12.12 | 6.195 | 52.76 | 104.52 | 15.33 | 6.344 | 53.71 | 15.33 | 52.76 |

Each cell's own optimum: buf 1.75, and2 1.5.
Choice: stage ratio 2.25: 5 of 13 ratios keep every cell within 5 % of its fastest; of those it has the largest worst-cell power gain 38.53 % (worst loss 4.66 %).

### Against the kit

Kit sg13g2_buf_1 and sg13g2_and2_1: input-stage Wp 0.84, output-stage Wp 1.12 um: stage ratio 1.33. fimora's: **2.25**. At the sweep point nearest the kit's (1.25) the worst loss is 2.54 % and the worst power gain 13.60 %, against 4.66 % and 38.53 % at 2.25. In these FO3 chains each cell is fastest at: buf 1.75, and2 1.5; the kit's ratio sits at or below those (a larger input stage: more power, and no speed gained in these chains), whereas the seed's rule spends up to 5 % of delay to cut power. The kit's and2_1 also sizes its NAND stage differently (Wn 0.64, Wp 0.84 um) from our uniform scaling of both widths by the stage ratio.
