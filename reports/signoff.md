# Sign-off

Made by `fimora check`: kit DRC (`run_drc.py --no_density`, extra rules on) and kit LVS (`run_lvs.py`, verdict read from its log) on every cell; abutment arrays (each cell beside itself, every other fimora cell and kit cells sg13g2_inv_1, sg13g2_dfrbp_1, flipped in X, in three rows mirrored in Y sharing rails) in kit DRC. Nothing is waived.

| cell | sites | area um2 | kit cell beside it | kit sites | DRC | LVS | s |
|---|---|---|---|---|---|---|---|
| ckbuf_x16 | 34 | 61.69 | sg13g2_buf_16 | 25 | clean | match | 30 |
| ckbuf_x4 | 11 | 19.96 | sg13g2_buf_4 | 8 | clean | match | 15 |
| ckbuf_x8 | 19 | 34.47 | sg13g2_buf_8 | 13 | clean | match | 17 |
| maj3 | 8 | 14.52 | - | - | clean | match | 15 |
| tdc_dly_x1 | 5 | 9.07 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 12 |
| tdc_dly_x2 | 7 | 12.70 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 12 |

| array | instances | DRC | s |
|---|---|---|---|
| abut_ckbuf_x16 | 96 | clean | 23 |
| abut_ckbuf_x4 | 96 | clean | 21 |
| abut_ckbuf_x8 | 96 | clean | 22 |
| abut_maj3 | 96 | clean | 21 |
| abut_tdc_dly_x1 | 96 | clean | 21 |
| abut_tdc_dly_x2 | 96 | clean | 21 |

Result: all signed off (6/6 cells, 6/6 arrays clean).
