# Characteriser proof on kit cells (typ)

Produced by `.venv/bin/python -m fimora.char.report` (`make char-report`), which runs
`.venv/bin/fimora char --kit sg13g2_inv_1,sg13g2_buf_4,sg13g2_dfrbp_1 --corners typ` (results cached in build/char/cache) and compares every table point with
the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. Kit netlists are read in place from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (ngspice includes it
directly: its devices are already `X...` calls of `sg13_lv_nmos`/`sg13_lv_pmos` with w, l, ng,
ad/as/pd/ps, and the kit models take them as they are).

Relative error = (ours - kit) / kit at each table point; constraints are also given in ps
because hold/removal values cross zero (relative figures only where |kit| > 20 ps).

## Agreement with the kit Liberty

| cell | quantity | points | median rel. error | worst rel. error | mean signed | median abs | worst abs | worst point |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | delay | 98 | 0.33 % | 2.28 % | -0.21 % | 0.829 ps | 21 ps | A->Y combinational cell_fall[5, 0] |
| sg13g2_inv_1 | transition | 98 | 0.64 % | 5.07 % | -0.30 % | 2.27 ps | 17.6 ps | A->Y combinational fall_transition[6, 0] |
| sg13g2_inv_1 | power | 98 | 4.21 % | 56.95 % | 8.74 % | 0.0835 fJ | 0.731 fJ | A->Y fall_power[3, 6] |
| sg13g2_inv_1 | capacitance | 2 | 3.07 % | 3.81 % | -3.07 % | 0.0878 fF | 0.107 fF | A fall_capacitance |
| sg13g2_inv_1 | leakage | 2 | 5.09 % | 6.61 % | -5.09 % | 2.91 pW | 2.94 pW | !A&Y |
| sg13g2_buf_4 | delay | 98 | 5.53 % | 11.67 % | -5.71 % | 19.9 ps | 50.2 ps | A->X combinational cell_rise[0, 0] |
| sg13g2_buf_4 | transition | 98 | 2.54 % | 17.49 % | -4.25 % | 7.39 ps | 18.4 ps | A->X combinational fall_transition[0, 0] |
| sg13g2_buf_4 | power | 98 | 11.20 % | 16.34 % | -9.97 % | 2.38 fJ | 3.3 fJ | A->X fall_power[1, 0] |
| sg13g2_buf_4 | capacitance | 2 | 7.60 % | 8.53 % | -7.60 % | 0.28 fF | 0.302 fF | A fall_capacitance |
| sg13g2_buf_4 | leakage | 2 | 4.94 % | 6.51 % | -4.94 % | 16 pW | 19 pW | A&X |
| sg13g2_dfrbp_1 | delay | 294 | 2.78 % | 22.99 % | -3.94 % | 13.2 ps | 165 ps | RESET_B->Q_N preset cell_rise[6, 0] |
| sg13g2_dfrbp_1 | transition | 294 | 0.92 % | 40.90 % | 0.68 % | 2.94 ps | 13.5 ps | RESET_B->Q_N preset rise_transition[2, 0] |
| sg13g2_dfrbp_1 | power | 294 | 60.26 % | 88.47 % | -52.29 % | 48 fJ | 218 fJ | CLK->Q rise_power[2, 6] |
| sg13g2_dfrbp_1 | capacitance | 6 | 17.35 % | 29.21 % | -13.47 % | 0.311 fF | 1.52 fF | RESET_B rise_capacitance |
| sg13g2_dfrbp_1 | constraint | 96 | 4.99 % | 36.90 % | -1.12 % | 8.84 ps | 106 ps | CLK->D hold_rising fall_constraint[0, 0] |
| sg13g2_dfrbp_1 | mpw | 12 | 74.34 % | 89.46 % | -59.41 % | 1.12e+03 ps | 3.7e+03 ps | CLK->CLK min_pulse_width fall_constraint[0, 3] |
| sg13g2_dfrbp_1 | leakage | 12 | 7.27 % | 8.03 % | -7.22 % | 40.7 pW | 50.5 pW | CLK&!D&RESET_B&!Q&Q_N |

All three cells together:

| quantity | points | median rel. error | worst rel. error |
|---|---|---|---|
| delay | 490 | 2.70 % | 22.99 % |
| transition | 490 | 1.01 % | 40.90 % |
| capacitance | 10 | 8.66 % | 29.21 % |
| constraint | 96 | 4.99 % | 36.90 % |
| mpw | 12 | 74.34 % | 89.46 % |
| power | 490 | 37.86 % | 88.47 % |
| leakage | 16 | 7.02 % | 8.03 % |

## Time

Measured on the 8-core `chip` machine while other jobs were running (load average 9-14), so
absolute seconds vary by about +-30 % between runs (the same run took 454 s and 574 s).

Seconds in the one typ session, per cell (ngspice = time waiting on the simulator; wall
includes the characteriser's Python):

| cell | transients | ngspice s | wall s |
|---|---|---|---|
| sg13g2_inv_1 | 51 | 1.8 | 1.9 |
| sg13g2_buf_4 | 51 | 3.0 | 3.1 |
| sg13g2_dfrbp_1 | 1410 | 699.6 | 701.4 |

Corner typ: 704.5 s of ngspice in one session for the three cells (session wall 706.9 s).

Per arc of sg13g2_dfrbp_1:

| arc | transients | s |
|---|---|---|
| CLK->Q rising_edge | 49 | 52.9 |
| CLK->Q_N rising_edge | 49 | 51.6 |
| RESET_B->Q clear | 49 | 21.1 |
| RESET_B->Q_N preset | 49 | 25.4 |
| CLK->CLK min_pulse_width | 94 | 49.8 |
| CLK->D hold_rising | 339 | 157.0 |
| CLK->D setup_rising | 347 | 147.7 |
| CLK->RESET_B recovery_rising | 175 | 76.4 |
| CLK->RESET_B removal_rising | 172 | 88.4 |
| RESET_B->RESET_B min_pulse_width | 50 | 20.7 |

### One ngspice process per table point (inv_1, A->Y 7x7)

Both measured in this report run, one after the other:

- one session: the 7x7 table took 1.60 s (49 transients, including window retries);
- one `ngspice -b` process per point: 8.89 s for 49 points (0.181 s a point, models and netlist loaded each time): 5.6x the session;
- the two give the same delays (largest difference 0.177 ps over 49 points).
- a second, uncached run of inv_1 gives bit-identical tables: yes (2.3 s).


## Not covered or not proven here

- Tri-state arcs run (checked on sg13g2_ebufn_2: three_state_enable/disable tables load in
  sta and yosys; disable within ~10 % of the kit except at slow slews) but are not part of
  this comparison; the enable delay starts from a floating output whose level depends on
  coupling while disabled, so Z->1 at slow enable slews and small loads is not reliable.
- Latch D->Q (transparent) arcs and statetable cells (clock gates) are described by the
  spec but not characterised yet (the engine says so and stops).
- Input pins get no internal (hidden) power tables; outputs get rise/fall internal power.


## What is left of the error

- **Input waveform.** A linear ramp whose 20-80 % time is the index slew gave 3-6 % median
  (9-20 % worst) delay/transition error on inv_1, too fast where the input slew and output
  transition are comparable; an RC (exponential) edge erred the other way. The characteriser now
  drives inputs with a real gate's edge: the kit's inv_1 output (step input, 100 fF), normalised
  so its 20-80 % time equals the index slew x `slew_derate_from_library` (1). inv_1 then agrees
  to 0.3 % (delay) / 0.7 % (transition) median. The worst inv_1 points are the 1 fF column at
  slow input (2-5 %): there the output transition follows the tail of the input edge, so it
  depends on the exact pre-driver shape the kit's characteriser used, which is not published.
- **buf_4 is 5-6 % fast** at every point, most at small loads (-8 ps at 1 fF) and growing with
  input slew (-35 ps at 2.5 ns): an internal node (net1, the first stage's output driving the
  4-finger output stage) that is slower in the kit's numbers. The kit netlist is a schematic
  with junction areas but no wiring capacitance, while the kit's Liberty was evidently made from
  layout-extracted cells (the same holds for the flop's internal nodes). inv_1 has no internal
  node, so it shows no such offset. The remaining output-stage difference is about 1 % (the
  transition at 300 fF). Characterising an extracted netlist (as fimora will do for its own
  cells) removes this term; the kit's own extracted netlists are not shipped.
- **Pin capacitance** is the charge the input source delivers from the start of its edge to the
  50 % point, over VDD/2 (the charge a driver must supply before the cell switches), averaged
  over the table (range = min..max). This reproduces the kit's rise/fall asymmetry and spread;
  a full-edge charge reads 20-30 % high (full Miller charge). What remains (inv_1 -3 %, buf_4
  -8 %) is again the missing input wiring of a schematic netlist. For the flop's D and RESET_B the
  kit value depends on the internal state during the measurement (the kit gives wide ranges,
  e.g. D fall 1.68-2.65 fF); ours are measured with the clock low (D) and in the clear arc
  (RESET_B), so they differ more.
- **Setup/hold/recovery/removal** use the seed's delay-tolerance search: the constraint is the
  smallest data-to-clock offset for which the flop still captures the intended value and the
  clock-to-Q delay stays within 10 % of the delay with the data far from the clock (`PUSHOUT =
  0.10`, bisection to 1 ps). Removal has no output change to time, so it passes while Q moves
  less than 10 % of VDD. Setup and recovery come out 5-40 ps larger than the kit's (8.5 ps at
  18.6/18.6 ps, up to 41 ps at 2.5 ns data slew); removal within ~15 ps; hold agrees within
  ~15 ps at fast data slews and is less negative by up to ~100 ps at 2.5 ns data slew, where the
  result depends on how far into the slow data edge the master latch is still sensitive, i.e. on
  the edge shape and on the (here unextracted) internal nodes. The 10 % push-out is the usual
  choice; the kit does not state its own criterion.
- **Min pulse width:** ours is the functional minimum (the pulse still makes the flop capture
  within the 10 % push-out). The kit's values for slews above 18.6 ps are exactly 1.65 x the
  slew, i.e. the kit requires a full-swing pulse, a waveform rule rather than a circuit limit;
  at 18.6 ps the clock pulses agree within 2.5 ps and the RESET_B pulse within 13 ps.
- **Internal power** is VDD x the mean of the charge drawn from VDD and returned to VSS, less
  each load's C x VDD x |dV| / 2. This splits the cell's own node charging evenly between rise
  and fall, as the kit's combinational tables do (inv_1: median 4 %; the kit's large-load
  entries are non-monotonic, up to 50 % off). For the flop the kit's CLK->Q tables also contain
  the load's C x VDD^2 / 2 (their slope against load is 0.72 pJ/pF = VDD^2/2); ours do not,
  because STA power tools add the switching energy themselves. Adding it back to ours gives
  1.89 % median (5.28 % worst) against the kit.
- **Leakage** is the power delivered by VDD and by the inputs held high (gate leakage), after a
  10 us hold: a flop's stacked internal nodes take ~1 us to settle and a 3 ns hold reads 10-50x
  too high. All 16 states of the three cells are 4-8 % below the kit (table above).
- **Flop delays** (CLK->Q, CLK->Q_N) are 1-3 % fast in the median, the same internal-node
  effect as buf_4. The asynchronous arcs (RESET_B->Q clear, RESET_B->Q_N preset) agree at fast
  RESET_B slews and are up to 23 % (165 ps) fast at 2.5 ns RESET_B slew: the gates RESET_B drives
  trip far from 50 % of VDD, so at slow slews the delay measures the input edge's shape between
  50 % and the trip point, where our pre-driver edge and the kit's differ. The single 41 % outlier
  in transition (RESET_B->Q_N rise_transition at 174 ps slew, 1 fF: 37 ps against 26 ps) was not
  investigated further.
- **Accuracy settings:** `.option reltol=1e-4 trtol=1`. With ngspice's defaults the flop's
  clock-to-Q transition at 2.5 ns clock slew and 1 fF came out 27-35 ps instead of 21 ps (kit
  21.5 ps); with these options it is 21.9 ps at a 100 ps maximum step, and the tables are
  insensitive to the step limit (checked 2 ps to 1 ns).
