# Developing fimora

- Every dimension comes from the kit's rule values (`fimora rules`, read through `fimora.rules`);
  no rule value is typed into generator code. Row choices live in `fimora/row.py` with reasons.
- Sign-off is the kit's own DRC (`run_drc.py --no_density`, extra rules on) and LVS (`run_lvs.py`,
  pass read from its log). Nothing is waived, loosened or filtered.
- No kit cell is copied: kit files are read in place. Never commit GDS, waveforms, extraction or
  run folders (`build/` is ignored).
- Bad input gives one line (`fimora: error: ...`, exit 2): unknown cell, corner, missing kit or tool.
  Outputs are written to a temp file and renamed (`pdk.atomic_write`).
- The DCO and delay cells use `sg13_lv_nmos` / `sg13_lv_pmos` at 1.2 V.
- Package registries: ask only for packages the project imports; what was refused is not asked
  for again by another name or route.
- Never compile with the native-CPU machine flag (gcc 12.2 miscompiles under it on some hosts).
