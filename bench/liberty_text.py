"""Liberty text of one corner from the characteriser's records, in the kit's units and thresholds."""

import math

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")


class TextError(Exception):
    pass


def number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TextError(f"{value!r} is not a finite number")
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(v) for v in values)


def header(name, corner):
    vdd = corner["vdd"]
    conditions = name.split("__", 1)[1]
    lines = [
        'technology ("cmos");',
        'delay_model : "table_lookup";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1mA";',
        'leakage_power_unit : "1nW";',
        'pulling_resistance_unit : "1kohm";',
        'capacitive_load_unit (1.0, "pf");',
        "default_cell_leakage_power : 0.0;",
        "default_fanout_load : 1.0;",
        "default_inout_pin_cap : 0.0;",
        "default_input_pin_cap : 0.0;",
        "default_output_pin_cap : 0.0;",
        "default_max_transition : 1.5;",
        f'default_operating_conditions : "{conditions}";',
        f'operating_conditions ("{conditions}") {{',
        f"    voltage : {number(vdd)};",
        "    process : 1.0;",
        f"    temperature : {number(corner['temp'])};",
        '    tree_type : "balanced_tree";',
        "}",
        "nom_process : 1.0;",
        f"nom_temperature : {number(corner['temp'])};",
        f"nom_voltage : {number(vdd)};",
        'voltage_map ("VGND", 0.0);',
        'voltage_map ("VNB", 0.0);',
        f'voltage_map ("VPB", {number(vdd)});',
        f'voltage_map ("VPWR", {number(vdd)});',
        "input_threshold_pct_fall : 50.0;",
        "input_threshold_pct_rise : 50.0;",
        "output_threshold_pct_fall : 50.0;",
        "output_threshold_pct_rise : 50.0;",
        "slew_lower_threshold_pct_fall : 20.0;",
        "slew_lower_threshold_pct_rise : 20.0;",
        "slew_upper_threshold_pct_fall : 80.0;",
        "slew_upper_threshold_pct_rise : 80.0;",
        "slew_derate_from_library : 1.0;",
    ]
    return lines


def templates(records):
    sizes = sorted({(len(r["index_1"]), len(r["index_2"])) for r in records})
    lines = []
    for rows, columns in sizes:
        for kind, group, variable in (("delay", "lu_table_template", "input_net_transition"),
                                      ("energy", "power_lut_template", "input_transition_time")):
            lines += [f'{group} ("{kind}_{rows}x{columns}") {{',
                      f'    variable_1 : "{variable}";',
                      '    variable_2 : "total_output_net_capacitance";',
                      f'    index_1 ("{numbers(range(1, rows + 1))}");',
                      f'    index_2 ("{numbers(range(1, columns + 1))}");',
                      "}"]
    return lines


def table(name, template, record, grid):
    rows, columns = len(record["index_1"]), len(record["index_2"])
    if len(grid) != rows or any(len(row) != columns for row in grid):
        raise TextError(f"{record['cell']}: table {name} is not {rows} by {columns}")
    lines = [f'{name} ("{template}_{rows}x{columns}") {{',
             f'    index_1 ("{numbers(record["index_1"])}");',
             f'    index_2 ("{numbers(record["index_2"])}");',
             "    values ( \\"]
    for k, row in enumerate(grid):
        end = ", \\" if k + 1 < rows else ");"
        lines.append(f'        "{numbers(row)}"{end}')
    lines.append("}")
    return lines


def indent(lines, depth=1):
    return ["    " * depth + line for line in lines]


def cell(record):
    name = record["cell"]
    leakage = record["leakage"]
    if not leakage:
        raise TextError(f"{name}: no leakage state")
    lines = [f'cell ("{name}") {{', f"    area : {number(record['area'])};",
             f"    cell_leakage_power : {number(sum(s['value'] for s in leakage) / len(leakage))};"]
    for state in leakage:
        lines += ["    leakage_power () {", f"        value : {number(state['value'])};",
                  f"        when : \"{state['when']}\";", "    }"]
    for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                            ("VPWR", "primary_power", "VPB")):
        lines += [f'    pg_pin ("{pin}") {{', f'        pg_type : "{kind}";', f'        voltage_name : "{pin}";']
        lines += [f'        related_bias_pin : "{bias}";'] if bias else ['        physical_connection : "device_layer";']
        lines.append("    }")
    for pin in record["inputs"]:
        try:
            rise = record["capacitance"][f"{pin} rise"]
            fall = record["capacitance"][f"{pin} fall"]
        except KeyError:
            raise TextError(f"{name}: no capacitance of {pin}") from None
        lines += [f'    pin ("{pin}") {{', '        direction : "input";',
                  f"        capacitance : {number((rise + fall) / 2)};",
                  f"        rise_capacitance : {number(rise)};", f"        fall_capacitance : {number(fall)};",
                  "        max_transition : 1.5;", '        related_ground_pin : "VGND";',
                  '        related_power_pin : "VPWR";', "    }"]
    output = record["output"]
    lines += [f'    pin ("{output}") {{', '        direction : "output";', f'        function : "{record["function"]}";',
              f"        max_capacitance : {number(record['max_capacitance'])};",
              '        related_ground_pin : "VGND";', '        related_power_pin : "VPWR";']
    arcs = {arc["pin"]: arc for arc in record["arcs"]}
    for pin in record["inputs"]:
        if pin not in arcs:
            raise TextError(f"{name}: no arc from {pin}")
        arc = arcs[pin]
        body = [f'related_pin : "{pin}";']
        for power in POWERS:
            body += table(power, "energy", record, arc["tables"][power])
        lines += indent(["internal_power () {"] + indent(body) + ["}"], 2)
    for pin in record["inputs"]:
        arc = arcs[pin]
        if arc["sense"] not in ("negative_unate", "positive_unate", "non_unate"):
            raise TextError(f"{name}: {pin} has timing sense {arc['sense']!r}")
        body = [f'related_pin : "{pin}";', f'timing_sense : "{arc["sense"]}";', 'timing_type : "combinational";']
        for kind in TABLES:
            body += table(kind, "delay", record, arc["tables"][kind])
        lines += indent(["timing () {"] + indent(body) + ["}"], 2)
    lines += ["    }", "}"]
    return lines


def library(name, corner, records, generator):
    if not records:
        raise TextError("no cell to write")
    for record in records:
        if record["corner"] != corner:
            raise TextError(f"{record['cell']} was characterised at {record['corner']}, not at {corner}")
    lines = [f"/* {name}: generated by {generator} (make liberty) from ngspice runs of the netlists that signoff",
             "   extract writes, with the kit's combined models; edit the cells and rebuild, not this file. */",
             f'library ("{name}") {{']
    lines += indent(header(name, corner) + templates(records))
    for record in sorted(records, key=lambda r: r["cell"]):
        lines += [""] + indent(cell(record))
    lines.append("}")
    return "\n".join(lines) + "\n"
