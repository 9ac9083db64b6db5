"""Write characterisation results as a Liberty library in the kit's style.

Header values (units, thresholds, defaults, nominal conditions) and the table templates are read
from the kit's Liberty of the same corner, so tools see the same conventions and template names.
"""
from __future__ import annotations

from . import libparse
from .engine import Settings
from .spec import CellSpec

# library-level simple attributes taken over from the kit Liberty (values read, not typed)
_HEADER_ATTRS = (
    "delay_model", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
    "voltage_unit", "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_transition",
    "default_output_pin_cap", "in_place_swap_mode", "input_threshold_pct_fall", "input_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
_QUOTED = {"current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"}


def _num(x) -> str:
    return f"{x:.6g}"


def _q(s) -> str:
    return f'"{s}"'


class _W:
    def __init__(self):
        self.lines = []
        self.ind = 0

    def __call__(self, text=""):
        self.lines.append("  " * self.ind + text)

    def open(self, text):
        self(text + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")


def _table(w: _W, key: str, template: str, tab: dict):
    w.open(f"{key} ({template})")
    w(f'index_1 ("{", ".join(_num(x) for x in tab["index_1"])}");')
    if tab.get("index_2"):
        w(f'index_2 ("{", ".join(_num(x) for x in tab["index_2"])}");')
    rows = tab["values"]
    w("values ( \\")
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        w(f'  "{", ".join(_num(x) for x in r)}"{end}')
    w(");")
    w.close()


def write(name: str, kit_lib, st: Settings, cells: list, comment: str = "") -> str:
    """cells: [(CellSpec, result dict)] -> Liberty text."""
    w = _W()
    w.open(f"library ({name})")
    w(f'comment : {_q(comment or "fimora characterisation (ngspice, kit models)")};')
    w('revision : "fimora";')
    for a in _HEADER_ATTRS:
        v = kit_lib.attr(a)
        if v is not None:
            w(f"{a} : {_q(v) if a in _QUOTED else v};")
    cap = kit_lib.attr("capacitive_load_unit")
    if cap:
        w(f"capacitive_load_unit ({', '.join(cap)});")
    oc = kit_lib.sub("operating_conditions")
    for g in oc:
        w.open(f"operating_conditions ({g.name})")
        for k, v in g.attrs:
            w(f"{k} : {v};")
        w.close()
    if oc:
        w(f"default_operating_conditions : {oc[0].name};")
    for g in kit_lib.groups:
        if g.type in ("lu_table_template", "power_lut_template"):
            w.open(f"{g.type} ({g.name})")
            for k, v in g.attrs:
                if isinstance(v, tuple):
                    w(f'{k} ("{", ".join(v)}");')
                else:
                    w(f"{k} : {v};")
            w.close()
    for spec, res in cells:
        _cell(w, spec, res, st)
    w.close()
    return "\n".join(w.lines) + "\n"


def _cell(w: _W, spec: CellSpec, res: dict, st: Settings):
    t = st.templates
    w.open(f"cell ({spec.name})")
    w(f"area : {_num(spec.area)};")
    if spec.footprint:
        w(f"cell_footprint : {_q(spec.footprint)};")
    w(f"cell_leakage_power : {_num(res['cell_leakage'])};")
    for lk in res["leakage"]:
        w.open("leakage_power ()")
        w(f"value : {_num(lk['value'])};")
        w(f"when : {_q(lk['when'])};")
        w.close()
    timing_by_pin, power_by_pin = {}, {}
    for tm in res["timing"]:
        timing_by_pin.setdefault(tm["pin"], []).append(tm)
    for pw in res["power"]:
        power_by_pin.setdefault(pw["pin"], []).append(pw)
    for p in spec.outputs():
        w.open(f"pin ({p.name})")
        w(f'direction : "{p.direction}";')
        if p.function:
            w(f"function : {_q(p.function)};")
        if p.three_state:
            w(f"three_state : {_q(p.three_state)};")
        loads = None
        for tm in timing_by_pin.get(p.name, []):
            for tab in tm["tables"].values():
                if tab.get("index_2"):
                    loads = tab["index_2"]
        if loads:
            w(f"min_capacitance : {_num(loads[0])};")
            w(f"max_capacitance : {_num(loads[-1])};")
        for tm in timing_by_pin.get(p.name, []):
            _timing(w, tm, t)
        for pw in power_by_pin.get(p.name, []):
            w.open("internal_power ()")
            w(f"related_pin : {_q(pw['related_pin'])};")
            if pw.get("when"):
                w(f"when : {_q(pw['when'])};")
            for k in ("rise_power", "fall_power"):
                if k in pw["tables"]:
                    _table(w, k, t["power"], pw["tables"][k])
            w.close()
        w.close()
    for p in spec.inputs():
        w.open(f"pin ({p.name})")
        if p.clock:
            w("clock : true;")
        w('direction : "input";')
        if p.nextstate_type:
            w(f"nextstate_type : {_q(p.nextstate_type)};")
        w(f"max_transition : {_num(st.slews[-1])};")
        c = res["pins"].get(p.name)
        if c:
            w(f"capacitance : {_num(c['capacitance'])};")
            for k in ("rise", "fall"):
                w(f"{k}_capacitance : {_num(c[k + '_capacitance'])};")
                lo, hi = c[k + "_capacitance_range"]
                w(f"{k}_capacitance_range ({_num(lo)}, {_num(hi)});")
        for tm in timing_by_pin.get(p.name, []):
            _timing(w, tm, t)
        w.close()
    seq = spec.seq
    if seq is not None:
        if seq.kind in ("ff", "latch"):
            w.open(f"{seq.kind} ({', '.join(seq.state)})")
            for k, v in (("clear", seq.clear), ("preset", seq.preset),
                         ("clear_preset_var1", seq.clear_preset_var1),
                         ("clear_preset_var2", seq.clear_preset_var2)):
                if v:
                    w(f"{k} : {_q(v) if k in ('clear', 'preset') else v};")
            if seq.kind == "ff":
                w(f"clocked_on : {_q(seq.clocked_on)};")
                w(f"next_state : {_q(seq.next_state)};")
            else:
                w(f"data_in : {_q(seq.next_state)};")
                w(f"enable : {_q(seq.clocked_on)};")
            w.close()
        elif seq.kind == "statetable" and seq.statetable:
            ins, internal, table = seq.statetable
            w.open(f'statetable ("{ins}", "{internal}")')
            w(f'table : "{table}";')
            w.close()
    w.close()


def _timing(w: _W, tm: dict, t: dict):
    w.open("timing ()")
    w(f"related_pin : {_q(tm['related_pin'])};")
    if tm.get("sdf_edges"):
        w(f"sdf_edges : {tm['sdf_edges']};")
    if tm.get("timing_sense"):
        w(f"timing_sense : {tm['timing_sense']};")
    w(f"timing_type : {tm['timing_type']};")
    if tm.get("when"):
        w(f"when : {_q(tm['when'])};")
    tt = tm["timing_type"]
    for key, tab in tm["tables"].items():
        if tt == "min_pulse_width":
            tmpl = t["mpw"]
        elif key.endswith("_constraint"):
            tmpl = t["constraint"]
        else:
            tmpl = t["delay"]
        _table(w, key, tmpl, tab)
    w.close()


def kit_library(corner, pdk=None):
    from .spec import kit_liberty
    return libparse.load(kit_liberty(corner, pdk))
