"""Blocks built from fimora cells: a 32-stage delay-line TDC (`tdc32`) and a DCO with its
controller (`dcoctl`), each taken through synthesis, STA, OpenROAD-flow-scripts and the kit's
DRC/LVS twice from the same RTL:

- run ``kit``    -- kit standard cells only (rtl/cells_kit.v), the baseline;
- run ``fimora`` -- the fimora cells added (rtl/cells_fimora.v, lib/fimora_typ.lib, lef/, GDS).

Modules: ``design`` (designs, runs, which cells are placed and which abc may map),
``sim`` (Icarus testbenches), ``synth`` (Yosys and the fimora-cell gate), ``sta`` (OpenSTA),
``flow`` (ORFS), ``signoff`` (kit DRC and LVS), ``run`` (the steps in order, with progress).
All output goes to build/block/<design>/<run>/.
"""
