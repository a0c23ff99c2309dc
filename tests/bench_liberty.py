# ------------------------------------------------------------------------------
# bench_liberty.py   Small Liberty texts for the bench tests
# ------------------------------------------------------------------------------


def listed(values):
    return ", ".join(f"{value:.7g}" for value in values)


def library_text(name, vdd, slews, cell, cell_lines, header=()):
    """The header that the benches read, with a straight-ramp driver waveform, and one cell."""
    rows = ", ".join(f'"0.0, {slew / 1.2:.7g}, {slew / 0.6:.7g}"' for slew in slews)
    return "\n".join([
        f'library ("{name}") {{',
        *header,
        '  voltage_unit : "1V";',
        '  leakage_power_unit : "1nW";',
        '  capacitive_load_unit (1.0, "pf");',
        f"  nom_voltage : {vdd};",
        "  nom_temperature : 25.0;",
        "  default_max_transition : 1.5;",
        "  input_threshold_pct_rise : 50.0;",
        "  input_threshold_pct_fall : 50.0;",
        "  output_threshold_pct_rise : 50.0;",
        "  output_threshold_pct_fall : 50.0;",
        "  slew_lower_threshold_pct_rise : 20.0;",
        "  slew_upper_threshold_pct_rise : 80.0;",
        "  slew_lower_threshold_pct_fall : 20.0;",
        "  slew_upper_threshold_pct_fall : 80.0;",
        "  slew_derate_from_library : 1.0;",
        '  normalized_driver_waveform ("driver_waveform_template") {',
        f'    index_1 ("{listed(slews)}");',
        '    index_2 ("0.0, 0.5, 1.0");',
        f"    values ({rows});",
        "  }",
        f'  cell ("{cell}") {{',
        *cell_lines,
        "  }",
        "}",
        "",
    ])
