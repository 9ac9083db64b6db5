# PLL/TDC cells

Made by `fimora proof --md reports/cells.md` (fimora/proofs.py): every cell laid out by the engine, signed off with the kit's DRC (`--no_density`, extra rules on) and LVS, and its CDL simulated in ngspice with the kit models (`mos_tt`, 1.2 V, 25 C unless a corner is named). Delays 50 % to 50 %, input slews 50 ps (20-80 %), FO4 = four copies of the cell. Flop constraints by delay-tolerance binary search: the D edge offset at which clock-to-Q has grown by 10 % (tolerance factor 1.1) over its value with D settled 1 ns early, 14 halvings of an 800 ps range; the kit flop sg13g2_dfrbp_1 is read in place from the kit netlist and run on the same bench.

| cell | sites / um2 | kit cell beside it (sites / um2) | DRC / LVS | proof at typ |
|---|---|---|---|---|
| tdc_dly_x1 | 5 / 9.07 | sg13g2_dlygate4sd1_1 (8 / 14.52) | clean / match | truth table ok; FO4 rise/fall 84.0/82.2 ps (2.22 %); sg13g2_dlygate4sd1_1 on the same bench 130.4/148.7 ps (13.1 %) |
| tdc_dly_x2 | 7 / 12.70 | sg13g2_dlygate4sd1_1 (8 / 14.52) | clean / match | truth table ok; FO4 rise/fall 78.1/77.5 ps (0.70 %); sg13g2_dlygate4sd1_1 on the same bench 130.4/148.7 ps (13.1 %) |
| ckbuf_x4 | 11 / 19.96 | sg13g2_buf_4 (8 / 14.52) | clean / match | truth table ok; FO4 rise/fall 75.6/75.5 ps (0.11 %); sg13g2_buf_4 on the same bench 86.4/77.4 ps (10.9 %) |
| ckbuf_x8 | 19 / 34.47 | sg13g2_buf_8 (13 / 23.59) | clean / match | truth table ok; FO4 rise/fall 74.4/74.2 ps (0.23 %); sg13g2_buf_8 on the same bench 71.5/78.1 ps (8.8 %) |
| ckbuf_x16 | 34 / 61.69 | sg13g2_buf_16 (25 / 45.36) | clean / match | truth table ok; FO4 rise/fall 73.1/73.1 ps (0.03 %); sg13g2_buf_16 on the same bench 70.0/76.4 ps (8.7 %) |
| maj3 | 8 / 14.52 | - | clean / match | truth table ok; FO4 rise/fall per input (ps): A 159.3/174.1, B 156.8/166.5, C 120.3/136.7; kit: no majority cell (a2o1 + and2, or three nand2 + nand3) |
| pfd_x1 | 53 / 96.16 | - | clean / match | UP-DN follows the phase error down to +-1 ps (gain 1.05..1.06 within +-10 ps, offset -0.41 ps), dead zone 0 ps; reset pulse 266 ps at zero error, full swing (1.22 V); kit: no PFD (two dfrbp_1 + nand2_1 = 62 sites) |
| bbpd_x1 | 32 / 58.06 | sg13g2_dfrbp_1 (29 / 52.62) | clean / match | Q = 0 when REF rises well after FB, 1 when before: it flips between REF - FB = -20 and -18 ps (dfrbp_1: 40 and 100 ps); aperture (setup+hold, 10 % clock-to-Q push-out) 27.2 ps REF rising / 103.1 ps falling vs dfrbp_1 69.0 / 93.5 ps |
| xorpd_x1 | 14 / 25.40 | sg13g2_xor2_1 (8 / 14.52) | clean / match | truth table ok; FO4 A arcs (B=0 / B=1) 124.5/126.4, 161.1/164.8 ps rise/fall; B arcs equal to A within 0.00 ps; worst rise/fall mismatch 2.2 % (xor2_1: 38.2 %, A vs B 27.0 ps) |
| xorpd_x2 | 24 / 43.55 | sg13g2_xor2_1 (8 / 14.52) | clean / match | truth table ok; FO4 A arcs (B=0 / B=1) 117.8/120.4, 173.8/177.4 ps rise/fall; B arcs equal to A within 0.00 ps; worst rise/fall mismatch 2.2 % (xor2_1: 38.2 %, A vs B 27.0 ps) |
| dcostg_x1 | 10 / 18.14 | sg13g2_einvn_2 (9 / 16.33) | clean / match | enabled FO4 rise/fall 92.9/88.5 ps (4.9 %; einvn_2 92.2/70.2 ps, 27.0 %); EN=0 leakage 4.6 nA; 5-node ring, stages enabled of 3 per node -> MHz 1: 707, 2: 1403, 3: 2054 |
| dcostg_x2 | 15 / 27.22 | sg13g2_einvn_2 (9 / 16.33) | clean / match | enabled FO4 rise/fall 93.1/88.4 ps (5.2 %; einvn_2 92.2/70.2 ps, 27.0 %); EN=0 leakage 9.4 nA; 5-node ring, stages enabled of 3 per node -> MHz 1: 707, 2: 1402, 3: 2054 |
| dcostg_x4 | 26 / 47.17 | sg13g2_einvn_2 (9 / 16.33) | clean / match | enabled FO4 rise/fall 93.2/88.1 ps (5.6 %; einvn_2 92.2/70.2 ps, 27.0 %); EN=0 leakage 18.8 nA; 5-node ring, stages enabled of 3 per node -> MHz 1: 708, 2: 1405, 3: 2058 |
| dcocap_x1 | 5 / 9.07 | - | clean / match | switched C 1.442 fF (1.32 off, 2.76 on), 1.0000 x x1; ring of 5 dcostg_x1 with it on node 0: 2013 -> 1971 MHz (step 42.4 MHz, 2.11 %) |
| dcocap_x2 | 7 / 12.70 | - | clean / match | switched C 2.884 fF (2.33 off, 5.21 on), 2.0000 x x1; ring of 5 dcostg_x1 with it on node 0: 1984 -> 1906 MHz (step 77.4 MHz, 3.90 %) |
| dcocap_x4 | 9 / 16.33 | - | clean / match | switched C 5.768 fF (4.36 off, 10.13 on), 3.9999 x x1; ring of 5 dcostg_x1 with it on node 0: 1929 -> 1798 MHz (step 131.1 MHz, 6.79 %) |
| tdc_vfast | 7 / 12.70 | sg13g2_dlygate4sd1_1 (8 / 14.52) | clean / match | extracted FO4 rise/fall 97.8/96.9 ps at typ (CDL 84.1/82.2); step to tdc_vslow, extracted (ps): typ 3.49, slow 5.45, fast 2.39; on the CDL: typ 2.21, slow 3.39, fast 1.55 |
| tdc_vslow | 7 / 12.70 | sg13g2_dlygate4sd1_1 (8 / 14.52) | clean / match | extracted FO4 rise/fall 100.8/100.8 ps at typ (CDL 86.0/84.7); step rise/fall 3.03/3.94 ps at typ, extracted |
| tdc_samp | 32 / 58.06 | sg13g2_dfrbp_1 (29 / 52.62) | clean / match | setup D rise / fall -10.2 / -8.3 ps, hold 37.4 / 111.4 ps, window 27.2 / 103.1 ps, clock-to-Q 167 / 210 ps; dfrbp_1, same bench: setup 116.9 / 117.5, hold -47.9 / -24.0, window 69.0 / 93.5 ps (Liberty setup 117.9 / 118.2 ps) |
