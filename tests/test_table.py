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


def test_compare_run_beside_and_extracted_label(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "frames.out_25n_v"\nmin = 0.68\nmax = 0.92\n')
    extracted = tmp_path / "extracted.csv"
    extracted.write_text("row,where,value,unit,netlist\n"
                         "gain,tt,0.8000,V,extracted\ngain,fast_cold,0.9000,V,extracted\n")
    schematic = tmp_path / "schematic.csv"
    schematic.write_text("row,where,value,unit,netlist\n"
                         "gain,tt,0.80001,V,schematic\ngain,fast_cold,0.8950,V,schematic\n")
    line = table.markdown(config, extracted, schematic).splitlines()[2]
    cells = [cell.strip() for cell in line.split("|")]
    assert cells[4] == "0.8" and cells[7] == "0.9 (0.895)"
    assert line.endswith("met, extracted |")


def test_rst_has_the_markdown_rows(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "frames.out_25n_v"\nmin = 0.68\nmax = 0.92\n'
                      '[[spec]]\nname = "skew"\nfigure = "c.s"\nmax = 1\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,0.80,V,extracted\n")
    text = table.rst(config, values)
    assert text.startswith(".. list-table::\n   :header-rows: 1\n")
    assert "   * - gain\n     - 0.68 to 0.92\n     - V\n     - 0.8\n" in text
    assert "     - met, extracted\n" in text and "     - not measured\n" in text


def test_label_names_the_run(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "frames.out_25n_v"\nmin = 0.68\nmax = 0.92\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,0.80,V,schematic\n")
    assert table.markdown(config, values, label="extracted core").splitlines()[2].endswith("met, extracted core |")
