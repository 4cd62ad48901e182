from piglux import table


def test_worst_corner_and_status(tmp_path):
    limits = tmp_path / "rows.limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "frames.out_25n_v"\nmin = 0.68\nmax = 0.92\n')
    config = tmp_path / "rows.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "skew"\nfigure = "c.s"\nmax = 1\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,fast_hot,0.90,V,schematic\ngain,tt,0.80,V,schematic\ngain,slow_cold,0.66,V,schematic\n")
    text = table.markdown(config, values)
    lines = text.splitlines()
    assert lines[2].startswith("| gain |") and "0.66 at slow_cold" in lines[2] and "missed" in lines[2]
    assert lines[3].startswith("| skew |") and "not measured" in lines[3]
