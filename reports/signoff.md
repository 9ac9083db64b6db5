# Sign-off

Made by `fimora check`: kit DRC (`run_drc.py --no_density`, extra rules on) and kit LVS (`run_lvs.py`, verdict read from its log) on every cell; abutment arrays (each cell beside itself, every other fimora cell and kit cells sg13g2_inv_1, sg13g2_dfrbp_1, flipped in X, in three rows mirrored in Y sharing rails) in kit DRC. Nothing is waived.

| cell | sites | area um2 | kit cell beside it | kit sites | DRC | LVS | s |
|---|---|---|---|---|---|---|---|
| bbpd_x1 | 32 | 58.06 | sg13g2_dfrbp_1 | 29 | clean | match | 88 |
| ckbuf_x16 | 34 | 61.69 | sg13g2_buf_16 | 25 | clean | match | 74 |
| ckbuf_x4 | 11 | 19.96 | sg13g2_buf_4 | 8 | clean | match | 33 |
| ckbuf_x8 | 19 | 34.47 | sg13g2_buf_8 | 13 | clean | match | 44 |
| dcocap_x1 | 5 | 9.07 | - | - | clean | match | 24 |
| dcocap_x2 | 7 | 12.70 | - | - | clean | match | 24 |
| dcocap_x4 | 9 | 16.33 | - | - | clean | match | 25 |
| dcostg_x1 | 10 | 18.14 | sg13g2_einvn_2 | 9 | clean | match | 37 |
| dcostg_x2 | 15 | 27.22 | sg13g2_einvn_2 | 9 | clean | match | 38 |
| dcostg_x4 | 26 | 47.17 | sg13g2_einvn_2 | 9 | clean | match | 109 |
| maj3 | 8 | 14.52 | - | - | clean | match | 30 |
| pfd_x1 | 53 | 96.16 | - | - | clean | match | 109 |
| tdc_dly_x1 | 5 | 9.07 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 24 |
| tdc_dly_x2 | 7 | 12.70 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 26 |
| tdc_samp | 32 | 58.06 | sg13g2_dfrbp_1 | 29 | clean | match | 67 |
| tdc_vfast | 7 | 12.70 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 34 |
| tdc_vslow | 7 | 12.70 | sg13g2_dlygate4sd1_1 | 8 | clean | match | 24 |
| xorpd_x1 | 14 | 25.40 | sg13g2_xor2_1 | 8 | clean | match | 36 |
| xorpd_x2 | 24 | 43.55 | sg13g2_xor2_1 | 8 | clean | match | 73 |

| array | instances | DRC | s |
|---|---|---|---|
| abut_bbpd_x1 | 252 | clean | 54 |
| abut_ckbuf_x16 | 252 | clean | 55 |
| abut_ckbuf_x4 | 252 | clean | 49 |
| abut_ckbuf_x8 | 252 | clean | 51 |
| abut_dcocap_x1 | 252 | clean | 48 |
| abut_dcocap_x2 | 252 | clean | 47 |
| abut_dcocap_x4 | 252 | clean | 51 |
| abut_dcostg_x1 | 252 | clean | 49 |
| abut_dcostg_x2 | 252 | clean | 52 |
| abut_dcostg_x4 | 252 | clean | 51 |
| abut_maj3 | 252 | clean | 49 |
| abut_pfd_x1 | 252 | clean | 57 |
| abut_tdc_dly_x1 | 252 | clean | 49 |
| abut_tdc_dly_x2 | 252 | clean | 51 |
| abut_tdc_samp | 252 | clean | 54 |
| abut_tdc_vfast | 252 | clean | 49 |
| abut_tdc_vslow | 252 | clean | 36 |
| abut_xorpd_x1 | 252 | clean | 22 |
| abut_xorpd_x2 | 252 | clean | 36 |

Result: all signed off (19/19 cells, 19/19 arrays clean).
