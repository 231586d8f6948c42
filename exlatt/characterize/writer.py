"""NLDM Liberty text from the characterisation results."""

from pathlib import Path

from exlatt.characterize import cell as characterised
from exlatt.views import lef

COMMAND = "python3 -m exlatt.characterize"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


class WriterError(Exception):
    pass


def lef_area(path, name):
    try:
        width, height, _ = lef.read_macro(path, name)
    except lef.LefError as error:
        raise WriterError(str(error)) from None
    return width * height


def value(number):
    return f"{number:.6g}"


def row(values):
    return ", ".join(value(item) for item in values)


def table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = f", \\\n{pad}    ".join(f'"{row(line)}"' for line in values)
    return [f'{pad}{name} ("{template}") {{',
            f'{pad}  index_1 ("{row(slews)}");',
            f'{pad}  index_2 ("{row(loads)}");',
            f"{pad}  values ({rows});",
            f"{pad}}}"]


def check_indices(name, index):
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise WriterError(f"{name} index {list(index)} is not strictly increasing")


def header(corner, slews, loads):
    name = f"xl12_{corner.name}"
    lines = [f"/* written by {COMMAND} */",
             f'library ("{name}") {{',
             '  technology ("cmos");',
             '  delay_model : "table_lookup";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             '  capacitive_load_unit (1, "pf");',
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f'  operating_conditions ("{corner.name}") {{',
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f'  default_operating_conditions : "{corner.name}";',
             f'  voltage_map ("VPWR", {corner.vdd:g});',
             '  voltage_map ("VGND", 0);',
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             f"  slew_lower_threshold_pct_rise : {characterised.SLEW_LOW * 100:g};",
             f"  slew_lower_threshold_pct_fall : {characterised.SLEW_LOW * 100:g};",
             f"  slew_upper_threshold_pct_rise : {characterised.SLEW_HIGH * 100:g};",
             f"  slew_upper_threshold_pct_fall : {characterised.SLEW_HIGH * 100:g};",
             "  /* transitions are full-swing ramp times: the 20 % to 80 % time over 0.6 */",
             f"  slew_derate_from_library : {characterised.SLEW_DERATE:g};",
             f"  default_max_transition : {slews[-1]:g};",
             "  default_fanout_load : 1;",
             "  default_cell_leakage_power : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  default_inout_pin_cap : 0;",
             "  default_leakage_power_density : 0;"]
    return lines


def one_row(name, template, index, values, indent):
    pad = " " * indent
    return [f'{pad}{name} ("{template}") {{', f'{pad}  index_1 ("{row(index)}");', f'{pad}  values ("{row(values)}");',
            f"{pad}}}"]


def constraint_templates(results):
    lines, seen = [], set()
    for result in results:
        for constraint in result.constraints:
            key = (tuple(constraint.related_slews), tuple(constraint.constrained_slews))
            if key in seen:
                continue
            seen.add(key)
            lines += [f'  lu_table_template ("{constraint_template(*key)}") {{',
                      "    variable_1 : related_pin_transition;",
                      "    variable_2 : constrained_pin_transition;",
                      f'    index_1 ("{row(key[0])}");',
                      f'    index_2 ("{row(key[1])}");',
                      "  }"]
        if result.pin_power:
            key = ("hidden", tuple(result.slews))
            if key not in seen:
                seen.add(key)
                lines += [f'  power_lut_template ("{hidden_template(result.slews)}") {{',
                          "    variable_1 : input_transition_time;",
                          f'    index_1 ("{row(result.slews)}");',
                          "  }"]
    return lines


def constraint_template(related, constrained):
    return f"constraint_{len(related)}x{len(constrained)}"


def hidden_template(slews):
    return f"hidden_{len(slews)}"


def templates(shapes):
    lines = []
    for slews, loads in sorted(shapes):
        suffix = template_suffix(slews, loads)
        lines += [f'  lu_table_template ("delay_{suffix}") {{',
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{row(slews)}");',
                  f'    index_2 ("{row(loads)}");',
                  "  }",
                  f'  power_lut_template ("energy_{suffix}") {{',
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{row(slews)}");',
                  f'    index_2 ("{row(loads)}");',
                  "  }"]
    return lines


def template_suffix(slews, loads):
    return f"{len(slews)}x{len(loads)}_{value(loads[-1] * 1000).replace('.', 'p')}ff"


def cell_group(spec, result, area):
    lines = [f'  cell ("{result.cell}") {{', f"    area : {area:.4f};"]
    if result.leakage:
        average = sum(power for _, power in result.leakage) / len(result.leakage)
        lines.append(f"    cell_leakage_power : {value(average)};")
        for when, power in result.leakage:
            if when:
                lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value(power)};", "    }"]
    lines += ['    pg_pin ("VPWR") {', '      voltage_name : "VPWR";', '      pg_type : "primary_power";', "    }",
              '    pg_pin ("VGND") {', '      voltage_name : "VGND";', '      pg_type : "primary_ground";', "    }"]
    if spec.latch:
        enable, data = spec.latch
        lines += ['    latch ("IQ", "IQN") {', f'      enable : "{enable}";', f'      data_in : "{data}";', "    }"]

    for pin in spec.inputs():
        rise, fall = result.capacitance[pin]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";']
        if spec.latch and pin == spec.latch[0]:
            lines.append("      clock : true;")
        lines += ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  f"      capacitance : {value((rise + fall) / 2)};",
                  f"      rise_capacitance : {value(rise)};",
                  f"      fall_capacitance : {value(fall)};",
                  f"      max_transition : {value(result.slews[-1])};"]
        if pin in result.pin_power:
            rise_energy, fall_energy = result.pin_power[pin]
            lines += ["      internal_power () {"]
            lines += one_row("rise_power", hidden_template(result.slews), result.slews, rise_energy, 8)
            lines += one_row("fall_power", hidden_template(result.slews), result.slews, fall_energy, 8)
            lines += ["      }"]
        for constraint in result.constraints:
            if constraint.pin != pin:
                continue
            template = constraint_template(constraint.related_slews, constraint.constrained_slews)
            lines += ["      timing () {", f'        related_pin : "{constraint.related}";',
                      f"        timing_type : {constraint.timing_type};"]
            for name in ("rise_constraint", "fall_constraint"):
                lines += table(name, template, constraint.related_slews, constraint.constrained_slews,
                               constraint.tables[name], 8)
            lines += ["      }"]
        lines.append("    }")

    suffix = template_suffix(result.slews, result.loads)
    for pin in spec.pull_up:
        if pin not in spec.outputs() or pin in spec.three_state or spec.logic.get(pin) != "1":
            raise WriterError(f"{result.cell} {pin} is given as a pull-up, which is an output of function 1 "
                              "that is never released")
    for pin in spec.outputs():
        lines += [f'    pin ("{pin}") {{', '      direction : "output";',
                  f'      function : "{spec.logic[pin]}";']
        if pin in spec.pull_up:
            lines.append("      driver_type : pull_up;")
        if pin in spec.three_state:
            rise, fall = result.capacitance[pin]
            lines += [f'      three_state : "{spec.three_state[pin]}";',
                      f"      capacitance : {value((rise + fall) / 2)};",
                      f"      rise_capacitance : {value(rise)};",
                      f"      fall_capacitance : {value(fall)};"]
        lines += ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  f"      max_capacitance : {value(result.loads[-1])};"]
        for arc in result.arcs:
            if arc.output != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
            # an enable arc has the tables of the edges that its output can make
            if arc.timing_type == "combinational" and not all(name in arc.tables for name in TABLES + POWER):
                raise WriterError(f"{result.cell} arc {arc.related} to {pin} lacks a table")
            for name in TABLES:
                if name in arc.tables:
                    lines += table(name, f"delay_{suffix}", result.slews, result.loads, arc.tables[name], 8)
            lines.append("      }")
            # a disable arc moves no output, so its energy is the input's own
            if not any(name in arc.tables for name in POWER):
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            for name in POWER:
                if name in arc.tables:
                    lines += table(name, f"energy_{suffix}", result.slews, result.loads, arc.tables[name], 8)
            lines += ["      }"]
        lines.append("    }")
    lines.append("  }")
    return lines


def liberty(corner, results, specs, lef_folder):
    if not results:
        raise WriterError(f"no cell characterised at {corner.name}")
    # the pool finishes cells in any order, and the templates follow the cells
    results = sorted(results, key=lambda item: item.cell)
    shapes = set()
    for result in results:
        check_indices(f"{result.cell} slew", result.slews)
        check_indices(f"{result.cell} load", result.loads)
        if result.arcs:
            shapes.add((tuple(result.slews), tuple(result.loads)))
    first = results[0]
    lines = header(corner, first.slews, first.loads) + templates(shapes) + constraint_templates(results)
    for result in results:
        area = lef_area(Path(lef_folder) / f"{result.cell}.lef", result.cell)
        lines += cell_group(specs[result.cell], result, area)
    lines.append("}")
    return "\n".join(lines) + "\n"
