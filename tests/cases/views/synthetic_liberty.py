"""Writes the invented Liberty test cases of the views tests: python3 tests/cases/views/synthetic_liberty.py

The numbers come from simple formulas so that every table entry differs from its neighbours and
rise differs from fall. They were never measured and describe no real cell.
"""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.650743)
CORNERS = {
    "tt_025C_1v80": {"voltage": 1.8, "temperature": 25.0, "scale": 1.0},
    "ss_100C_1v60": {"voltage": 1.6, "temperature": 100.0, "scale": 1.45},
}

# cell: area, max_capacitance, inputs (name, capacitance), outputs (name, function)
CELLS = {
    "re12_inv_1": (5.6304, 0.18, [("A", 0.0031)], [("Y", "(!A)")]),
    "re12_clkbuf_8": (20.6448, 0.33, [("A", 0.0042)], [("X", "(A)")]),
    "re12_fa_1": (35.6592, 0.12, [("A", 0.0068), ("B", 0.0071), ("CI", 0.0053)],
                  [("COUT", "(A&B) | (A&CI) | (B&CI)"), ("SUM", "(A^B^CI)")]),
}

# output, input: list of (sense, when); an empty when is an arc without one
ARCS = {
    "re12_inv_1": {("Y", "A"): [("negative_unate", "")]},
    "re12_clkbuf_8": {("X", "A"): [("positive_unate", "")]},
    "re12_fa_1": {
        ("COUT", "A"): [("positive_unate", "")],
        ("COUT", "B"): [("positive_unate", "")],
        ("COUT", "CI"): [("positive_unate", "")],
        ("SUM", "A"): [("non_unate", "")],
        ("SUM", "B"): [("positive_unate", "(!A&!CI) | (A&CI)"), ("negative_unate", "(A&!CI) | (!A&CI)")],
        ("SUM", "CI"): [("positive_unate", "(!A&!B) | (A&B)"), ("negative_unate", "(A&!B) | (!A&B)")],
    },
}


def loads(maximum):
    return [0.0005 * (maximum / 0.0005) ** (k / 4) for k in range(5)]


def row(values):
    return ", ".join(f"{value:.7f}" for value in values)


def table(kind, template, index_2, base, slope, resistance, indent):
    lines = [f'{indent}{kind}("{template}") {{',
             f'{indent}    index_1("{row(SLEWS)}");',
             f'{indent}    index_2("{row(index_2)}");']
    rows = [row(base + slope * slew + resistance * load + 0.0001 * i + 0.00001 * j for j, load in enumerate(index_2))
            for i, slew in enumerate(SLEWS)]
    quoted = [f'"{text}"' for text in rows]
    lines.append(f"{indent}    values(" + f", \\\n{indent}           ".join(quoted) + ");")
    lines.append(f"{indent}}}")
    return lines


def cell_lines(name, corner, scale):
    area, maximum, inputs, outputs = CELLS[name]
    index_2 = loads(maximum)
    lines = [f'  cell("{name}") {{', f"    area : {area:.4f};"]
    states = 2 ** len(inputs)
    leakage = [0.01 * (k + 1) * scale for k in range(states)]
    lines.append(f"    cell_leakage_power : {sum(leakage) / states:.6f};")
    for k, value in enumerate(leakage):
        when = "&".join(pin if k >> bit & 1 else f"!{pin}" for bit, (pin, _) in enumerate(inputs))
        lines += ["    leakage_power() {", f'      when : "{when}";', f"      value : {value:.6f};", "    }"]
    for pg, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        lines += [f'    pg_pin("{pg}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pg}";', "    }"]
    for pin, capacitance in inputs:
        lines += [f'    pin("{pin}") {{', '      direction : "input";',
                  f"      capacitance : {capacitance:.6f};",
                  f"      rise_capacitance : {capacitance * 1.04:.6f};",
                  f"      fall_capacitance : {capacitance * 0.96:.6f};",
                  "      internal_power() {",
                  f"        rise_power(scalar) {{ values(\"{0.0011 * scale:.7f}\"); }}",
                  f"        fall_power(scalar) {{ values(\"{0.0007 * scale:.7f}\"); }}",
                  "      }", "    }"]
    for number, (pin, function) in enumerate(outputs):
        lines += [f'    pin("{pin}") {{', '      direction : "output";', f'      function : "{function}";',
                  f"      max_capacitance : {maximum:.6f};"]
        for (output, related), groups in ARCS[name].items():
            if output != pin:
                continue
            for k, (sense, when) in enumerate(groups):
                offset = [name for name, _ in inputs].index(related)
                rise = (0.020 + 0.004 * number + 0.003 * k + 0.0015 * offset) * scale
                fall = (0.013 + 0.002 * number + 0.002 * k + 0.0011 * offset) * scale
                lines += ["      timing() {", f'        related_pin : "{related}";',
                          f'        timing_sense : "{sense}";', '        timing_type : "combinational";']
                if when:
                    lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
                lines += table("cell_rise", "del_5x5", index_2, rise, 0.30 * scale, 4.1 * scale, "        ")
                lines += table("rise_transition", "del_5x5", index_2, rise * 0.7, 0.45 * scale, 6.3 * scale, "        ")
                lines += table("cell_fall", "del_5x5", index_2, fall, 0.22 * scale, 2.6 * scale, "        ")
                lines += table("fall_transition", "del_5x5", index_2, fall * 0.6, 0.35 * scale, 3.9 * scale, "        ")
                lines.append("      }")
            lines += ["      internal_power() {", f'        related_pin : "{related}";']
            lines += table("rise_power", "pwr_5x5", index_2, 0.0052 * scale, 0.002, 0.01, "        ")
            lines += table("fall_power", "pwr_5x5", index_2, 0.0034 * scale, 0.001, 0.004, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def tap_lines():
    lines = ['  cell("re12_tap") {', "    area : 1.8768;", "    cell_leakage_power : 0.000000;"]
    for pg, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        lines += [f'    pg_pin("{pg}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pg}";', "    }"]
    return lines + ["  }"]


def library(corner):
    values = CORNERS[corner]
    lines = [
        "/* invented numbers for the views tests, written by tests/cases/views/synthetic_liberty.py; never measured */",
        f'library("re12__{corner}") {{',
        '  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
        '  leakage_power_unit : "1nW";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit(1.0, "pf");',
        f"  nom_voltage : {values['voltage']:.2f};", f"  nom_temperature : {values['temperature']:.1f};",
        "  nom_process : 1.0;",
        f'  operating_conditions("{corner}") {{', f"    voltage : {values['voltage']:.2f};",
        f"    temperature : {values['temperature']:.1f};", "    process : 1.0;", "  }",
        f'  default_operating_conditions : "{corner}";',
        "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
        "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
        "  slew_lower_threshold_pct_rise : 20.0;", "  slew_upper_threshold_pct_rise : 80.0;",
        "  slew_lower_threshold_pct_fall : 20.0;", "  slew_upper_threshold_pct_fall : 80.0;",
        "  slew_derate_from_library : 1.0;",
    ]
    for name, voltage in (("VPWR", values["voltage"]), ("VGND", 0.0), ("VPB", values["voltage"]), ("VNB", 0.0)):
        lines.append(f"  voltage_map({name}, {voltage:.2f});")
    for kind, template in (("lu_table_template", "del_5x5"), ("power_lut_template", "pwr_5x5")):
        lines += [f'  {kind}("{template}") {{', "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1("{row(SLEWS)}");', f'    index_2("{row(loads(0.1))}");', "  }"]
    for name in CELLS:
        lines += cell_lines(name, corner, values["scale"])
    lines += tap_lines()
    lines.append("}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for corner in CORNERS:
        (FOLDER / f"re12__{corner}.lib").write_text(library(corner))
