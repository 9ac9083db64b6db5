# Characterisation time

Made by `fimora char --corners typ,slow,fast` (the whole library): one ngspice session per corner, the corners in parallel processes, all cells' benches in each session. Seconds of ngspice per cell (a cell taken from the cache of an earlier run of the same netlist and bench shows `cached`). Same machine, same run: the saving against one ngspice process per table point is measured on sg13g2_inv_1 in reports/char_kit.md.

| cell | typ s | slow s | fast s |
|---|---|---|---|
| bbpd_x1 | 317.0 | 321.2 | 318.0 |
| ckbuf_x16 | 51.4 | 51.9 | 51.8 |
| ckbuf_x4 | 12.3 | 12.9 | 12.5 |
| ckbuf_x8 | 23.7 | 24.0 | 23.3 |
| dcocap_x1 | 0.5 | 0.6 | 0.6 |
| dcocap_x2 | 0.6 | 0.7 | 0.7 |
| dcocap_x4 | 1.0 | 0.9 | 0.9 |
| dcostg_x1 | 28.8 | 28.4 | 28.4 |
| dcostg_x2 | 42.3 | 42.7 | 43.0 |
| dcostg_x4 | 85.8 | 84.5 | 84.3 |
| maj3 | 22.1 | 22.9 | 21.7 |
| pfd_x1 | 223.6 | 241.7 | 227.5 |
| tdc_dly_x1 | 3.6 | 3.1 | 3.6 |
| tdc_dly_x2 | 5.2 | 4.6 | 5.1 |
| tdc_samp | 310.3 | 323.4 | 317.0 |
| tdc_vfast | 5.8 | 6.5 | 5.5 |
| tdc_vslow | 6.0 | 6.7 | 5.5 |
| xorpd_x1 | 27.8 | 29.8 | 30.1 |
| xorpd_x2 | 54.5 | 51.6 | 53.5 |
| **session** | 1223.0 | 1258.9 | 1233.4 |

Wall time of the whole command: 1265 s.
