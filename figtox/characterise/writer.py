import itertools
import math

from figtox.characterise.combinational import greatest
from figtox.characterise.corners import CharacterisationError
from figtox.characterise.session import (EDGES, LOADS, SLEWS, SLEW_LOWER_PCT, SLEW_UPPER_PCT, THRESHOLD_PCT, arcs,
                                         condition, templates as index_templates)


def figure(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def table(kind, template, rows, scale, where, loads=LOADS):
    if len(rows) != len(SLEWS) or any(len(row) != len(loads) for row in rows):
        raise CharacterisationError(f"{where}: the {kind} table is not {len(SLEWS)} by {len(loads)}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise CharacterisationError(f"{where}: the {kind} table holds a value that is not a number")
    lines = [f"{kind} ({template}) {{", "  values ( \\"]
    lines += [f'    "{", ".join(figure(value * scale) for value in row)}"' + (", \\" if at < len(rows) - 1 else " \\")
              for at, row in enumerate(rows)]
    return lines + ["  );", "}"]


def indented(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


def arc_groups(cell, arc, found):
    """The timing and internal_power groups of one arc: one of each for every side state, with its when,
    then a default pair that keeps the greatest of the states, where the arc has more than one."""
    where = f"{cell.name} {arc.name}"
    states = arc.states(cell.inputs)
    edges = [edge for edge in (1, 0) if arc.starts[edge]]
    chosen = {}
    for edge in edges:
        measured = found["arcs"].get((arc, edge), {})
        if sorted(measured) != sorted(states):
            raise CharacterisationError(f"{where}: the {EDGES[edge]} tables of some side states are missing")
        chosen[edge] = measured
    groups = [(side, sense, {edge: chosen[edge][side] for edge in edges}) for side, sense in states.items()]
    if len(groups) > 1:
        groups.append(((), arc.sense, {edge: greatest(chosen[edge].values()) for edge in edges}))

    names = index_templates(cell.loads)
    lines = []
    for side, sense, tables in groups:
        condition_lines = [f'when : "{condition(side)}";'] if side and len(states) > 1 else []
        timing = [f'related_pin : "{arc.pin}";', *condition_lines, f"timing_sense : {sense};", "timing_type : combinational;"]
        power = [f'related_pin : "{arc.pin}";', *condition_lines]
        for edge, found_tables in tables.items():
            timing += table(f"cell_{EDGES[edge]}", names["delay"], found_tables["delay"], 1e9, where, cell.loads)
            timing += table(f"{EDGES[edge]}_transition", names["delay"], found_tables["transition"], 1e9, where, cell.loads)
            power += table(f"{EDGES[edge]}_power", names["energy"], found_tables["energy"], 1e15, where, cell.loads)
        lines += ["timing () {", *indented(timing, 1), "}", "internal_power () {", *indented(power, 1), "}"]
    return lines


def cell_group(cell, found, area):
    """found holds the cell's results: arcs {(arc, edge): {side state: tables}}, capacitance {pin: ...}
    and leakage {vector: watts}."""
    leakage = found["leakage"]
    if sorted(leakage) != sorted(itertools.product((0, 1), repeat=len(cell.inputs))):
        raise CharacterisationError(f"{cell.name}: the leakage of some input states is missing")
    lines = [f"cell ({cell.name}) {{", f"  area : {figure(area)};",
             f"  cell_leakage_power : {figure(sum(leakage.values()) / len(leakage) * 1e12)};"]
    if cell.inputs:
        for vector, watts in leakage.items():
            lines += ["  leakage_power () {", f'    when : "{condition(zip(cell.inputs, vector))}";',
                      f"    value : {figure(watts * 1e12)};", "  }"]
    lines += supplies()

    for pin in cell.inputs:
        farads = found["capacitance"].get(pin)
        if not farads:
            raise CharacterisationError(f"{cell.name}: the capacitance of {pin} is missing")
        lines += [f"  pin ({pin}) {{", "    direction : input;", "    related_power_pin : VDD;", "    related_ground_pin : VSS;",
                  f"    capacitance : {figure(max(farads.values()) * 1e15)};"]
        lines += [f"    {edge}_capacitance : {figure(farads[edge] * 1e15)};" for edge in ("rise", "fall") if edge in farads]
        lines.append("  }")

    for output in cell.outputs:
        lines += [f"  pin ({output}) {{", "    direction : output;", f'    function : "{cell.functions[output]}";',
                  "    related_power_pin : VDD;", "    related_ground_pin : VSS;", f"    max_capacitance : {figure(cell.loads[-1])};"]
        for arc in (arc for arc in arcs(cell) if arc.output == output):
            lines += indented(arc_groups(cell, arc, found), 2)
        lines.append("  }")
    return lines + ["}"]


def supplies():
    lines = []
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"  pg_pin ({port}) {{", f"    pg_type : {kind};", f"    voltage_name : {port};", "  }"]
    return lines


def fill_group(cell, area):
    """A fill as the kit gives its own: area and supplies, never chosen by synthesis or moved."""
    return [f"cell ({cell.name}) {{", f"  area : {figure(area)};", '  cell_footprint : "fill";', "  cell_leakage_power : 0;",
            "  dont_touch : true;", "  dont_use : true;", "  is_filler_cell : true;", *supplies(), "}"]


def table_templates(loads):
    """The delay and power templates of a load index in fF."""
    names = index_templates(loads)
    index = [f'index_1 ("{", ".join(map(figure, SLEWS))}");', f'index_2 ("{", ".join(map(figure, loads))}");']
    return [f"  lu_table_template ({names['delay']}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;", *indented(index, 2), "  }",
            f"  power_lut_template ({names['energy']}) {{", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;", *indented(index, 2), "  }"]


def liberty(corner, cells, results, site, height, fills=(), templates=(), groups=()):
    """The text of the corner's Liberty file. Units: ns, fF, V, fJ (fF V2) and pW."""
    name = f"figtox_{corner.name}"
    sections = " ".join(dict.fromkeys(model.split()[-1] for model in corner.models() if model.startswith(".lib")))
    lines = [f"library ({name}) {{", "  delay_model : table_lookup;",
             f'  comment : "ngspice, kit sections {sections}";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;", f"  nom_voltage : {figure(corner.vdd)};", f"  nom_temperature : {figure(corner.temp)};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {figure(corner.vdd)};",
             f"    temperature : {figure(corner.temp)};", "  }", f"  default_operating_conditions : {corner.name};"]
    lines += [f"  voltage_map ({port}, {figure(volts)});" for port, volts in corner.supplies.items()]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLD_PCT};", f"  output_threshold_pct_{edge} : {THRESHOLD_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOWER_PCT};", f"  slew_upper_threshold_pct_{edge} : {SLEW_UPPER_PCT};"]
    lines += ["  slew_derate_from_library : 1;", f"  default_max_transition : {figure(SLEWS[-1])};"]

    # the library's own index first, then each cell's own
    for loads in dict.fromkeys([LOADS] + [tuple(cell.loads) for cell in cells]):
        lines += table_templates(loads)
    lines += list(templates)
    for cell in cells:
        lines += indented(cell_group(cell, results[cell.name], cell.sites * site * height), 1)
    for group in groups:
        lines += indented(group, 1)
    for cell in fills:
        lines += indented(fill_group(cell, cell.sites * site * height), 1)
    return "\n".join(lines + ["}"]) + "\n"
