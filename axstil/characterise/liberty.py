# ----------------------------------------------------------------------
# liberty.py    Liberty text from characterisation results
# ----------------------------------------------------------------------

import re

from axstil import library, logic
from axstil.characterise import edge, measure
from axstil.characterise.bench import Run
from axstil.characterise import settings as cfg

# name of the input edge as a Liberty driver waveform
WAVEFORM = "axstil_edge"

# The printed edge carries four decimals, so its 20-80% span and its 50%
# point may be off by up to 1e-4 slews. A larger error means the edge was
# normalised to other thresholds than the library states.
EDGE_TOLERANCE = 2e-4


def number(value, digits=6):
    return f"{value:.{digits}g}"


def row(values, digits=6):
    return ", ".join(number(value, digits) for value in values)


def table(kind, template, slews, loads, values, indent, digits=6):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{row(slews)}");',
             f'{pad}  index_2 ("{row(loads)}");',
             f"{pad}  values ( \\"]
    for index, line in enumerate(values):
        end = ", \\" if index < len(values) - 1 else " \\"
        lines.append(f'{pad}    "{row(line, digits)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def slowest(result, arc, direction, sides, slew, load):
    """(delay, slew, energy share) of the slowest of sides for one output edge at one grid point."""
    best = None
    for side in sides:
        for half in result.runs[Run(arc.pin, side, slew, load)]:
            edge = half.edges.get(arc.output)
            if not edge or edge[0] != direction:
                continue
            candidate = (edge[1], edge[2], half.energy / len(half.edges))
            best = candidate if best is None or candidate[0] > best[0] else best
    if best is None:
        raise measure.MeasureError(f"{result.cell} {arc.pin} to {arc.output}: no {direction} edge")
    return best


def energy_entry(share):
    return 0.0 if abs(share) < cfg.ENERGY_FLOOR else share * 1e12


def arc_tables(result, arc):
    """Delay, slew and energy tables of one arc, per output edge, the worst kept side per point."""
    tables = {}
    for direction, sides in arc.sides.items():
        delays, slews, energies = [], [], []
        for slew in result.slews:
            found = [slowest(result, arc, direction, sides, slew, load) for load in result.loads]
            delays.append([entry[0] * 1e9 for entry in found])
            slews.append([entry[1] * 1e9 for entry in found])
            energies.append([energy_entry(entry[2]) for entry in found])
        tables[direction] = (delays, slews, energies)
    return tables


def power_tables(result, arc):
    """Internal power groups of one arc as (side states of the when, rise table, fall table).

    One group without when holds the energy of the side state whose delay
    the tables keep. A group of arc.power holds that of the slowest of its
    own kept states, per output edge and point.
    """
    if not arc.power:
        tables = arc_tables(result, arc)
        return [((), tables["rise"][2], tables["fall"][2])]
    groups = []
    for sides, held in arc.power:
        edges = {direction: [[energy_entry(slowest(result, arc, direction, held, slew, load)[2])
                              for load in result.loads] for slew in result.slews]
                 for direction in ("rise", "fall")}
        groups.append((tuple(sides), edges["rise"], edges["fall"]))
    return groups


# ----------------------------------------------------------------------
# Input edge
# ----------------------------------------------------------------------

def driver_waveform(slews, shape):
    """Shares of the swing, and per index slew the times in ns at which the edge reaches them from its start."""
    points = edge.rows(shape)
    times = [time for time, _ in points]
    shares = [share for _, share in points]
    lower, middle, upper = (measure.crossing(times, shares, percent / 100, "rise", times[0], times[-1])
                            for percent in (cfg.SLEW_LOW_PCT, cfg.DELAY_PCT, cfg.SLEW_HIGH_PCT))
    if abs(upper - lower - 1.0) > EDGE_TOLERANCE:
        raise edge.EdgeError(f"the edge is {upper - lower:.4f} slews from {cfg.SLEW_LOW_PCT}% to "
                             f"{cfg.SLEW_HIGH_PCT}%, not 1")
    if abs(middle) > EDGE_TOLERANCE:
        raise edge.EdgeError(f"the edge passes {cfg.DELAY_PCT}% at {middle:.4f} slews, not 0")
    return shares, [[slew * (time - times[0]) for time in times] for slew in slews]


def waveform_lines(slews, shape):
    """Template and normalized_driver_waveform group of the input edge, at library level."""
    shares, times = driver_waveform(slews, shape)
    template = f"DRIVER_WAVEFORM_{len(slews)}x{len(shares)}"
    lines = [f"  lu_table_template ({template}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;",
             f'    index_1 ("{row(slews)}");',
             f'    index_2 ("{row(shares)}");',
             "  }"]
    # Slews and edge times both carry four decimals, so ten digits write
    # every product exactly and the table holds the printed edge unchanged.
    group = table("normalized_driver_waveform", template, slews, shares, times, 2, digits=10)
    return lines + group[:1] + [f'    driver_waveform_name : "{WAVEFORM}";'] + group[1:]


def when(info, values):
    """A state of the inputs in values, each with its level, in the cell's pin order."""
    return "&".join(name if values[name] else f"!{name}" for name in info.inputs if name in values)


def condition(info, sides):
    """The when of side states, each a tuple of (pin, level), with the complement of every pin that has one."""
    terms = []
    for side in sides:
        values = dict(side)
        values.update({f"{name}_N": 1 - level for name, level in side if f"{name}_N" in info.inputs})
        terms.append(when(info, values))
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def function(expression):
    return re.sub(r"\s+", "", expression)


def header(corner):
    """The generated-by note and the ruled banner, as one comment block."""
    rule = " * " + "-" * 70
    return ["/* Generated by axstil characterise from the netlists of signoff extract; do not edit.",
            rule, f" * axstil_{corner.name}.lib    Timing and power of every cell at {corner.name}", rule + " */"]


def write(results, areas):
    """One library for one corner: results is a list of plan.Result."""
    corner = results[0].corner
    size = {len(result.slews) for result in results}
    lines = [*header(corner),
             f"library (axstil_{corner.name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;",
             "  default_input_pin_cap : 0.006;",
             "  default_output_pin_cap : 0;",
             "  default_leakage_power_density : 0;",
             f"  default_max_transition : {number(cfg.SLEWS_7[-1])};",
             f"  input_threshold_pct_fall : {cfg.DELAY_PCT};",
             f"  input_threshold_pct_rise : {cfg.DELAY_PCT};",
             f"  output_threshold_pct_fall : {cfg.DELAY_PCT};",
             f"  output_threshold_pct_rise : {cfg.DELAY_PCT};",
             f"  slew_lower_threshold_pct_fall : {cfg.SLEW_LOW_PCT};",
             f"  slew_lower_threshold_pct_rise : {cfg.SLEW_LOW_PCT};",
             f"  slew_upper_threshold_pct_fall : {cfg.SLEW_HIGH_PCT};",
             f"  slew_upper_threshold_pct_rise : {cfg.SLEW_HIGH_PCT};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             f"  operating_conditions (axstil_{corner.name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : axstil_{corner.name};"]
    for points in sorted(size, reverse=True):
        slews, loads = (cfg.SLEWS_7, cfg.LOADS_7) if points == 7 else (cfg.SLEWS_5, cfg.LOADS_5)
        for keyword, template, first in (("lu_table_template", f"TIMING_DELAY_{points}x{points}", "input_net_transition"),
                                         ("power_lut_template", f"POWER_{points}x{points}", "input_transition_time")):
            lines += [f"  {keyword} ({template}) {{",
                      f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{row(slews)}");',
                      f'    index_2 ("{row(loads)}");',
                      "  }"]
    lines += waveform_lines(sorted({slew for result in results for slew in result.slews}), edge.shape())
    for result in results:
        lines += cell_lines(result, areas[result.cell])
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(result, area):
    info = library.get(result.cell)
    points = len(result.slews)
    timing_template, power_template = f"TIMING_DELAY_{points}x{points}", f"POWER_{points}x{points}"
    states = list(logic.states(info.inputs))
    average = sum(result.power[label] for label, _ in states) / len(states)
    lines = [f"  cell ({result.cell}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(average * 1e12)};"]
    for label, values in states:
        lines += ["    leakage_power () {",
                  f"      value : {number(result.power[label] * 1e12)};",
                  f'      when : "{when(info, values)}";',
                  "    }"]
    for pin in info.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {number(cfg.SLEWS_7[-1])};",
                  f'      driver_waveform_rise : "{WAVEFORM}";',
                  f'      driver_waveform_fall : "{WAVEFORM}";',
                  f"      capacitance : {number((rise + fall) / 2 * 1e12)};",
                  f"      rise_capacitance : {number(rise * 1e12)};",
                  f"      fall_capacitance : {number(fall * 1e12)};",
                  "    }"]
    for output in info.outputs:
        lines += [f"    pin ({output}) {{",
                  '      direction : "output";',
                  f'      function : "{function(info.functions[output])}";',
                  f"      min_capacitance : {number(result.loads[0])};",
                  f"      max_capacitance : {number(result.loads[-1])};"]
        arcs = [arc for arc in result.arcs if arc.output == output]
        for arc in arcs:
            tables = arc_tables(result, arc)
            lines += ["      timing () {",
                      f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            for direction, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                                     ("fall", "cell_fall", "fall_transition")):
                delays, slews, _ = tables[direction]
                lines += table(delay_name, timing_template, result.slews, result.loads, delays, 8)
                lines += table(slew_name, timing_template, result.slews, result.loads, slews, 8)
            lines.append("      }")
        for arc in arcs:
            for sides, rise, fall in power_tables(result, arc):
                lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
                if sides:
                    lines.append(f'        when : "{condition(info, sides)}";')
                lines += table("rise_power", power_template, result.slews, result.loads, rise, 8)
                lines += table("fall_power", power_template, result.slews, result.loads, fall, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
