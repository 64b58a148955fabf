import pytest

from epiresidualcount import datasheet, model


def write_run(folder, corners=datasheet.CORNERS, extra=""):
    lines = [f"{name} = {value!r}" for name, value in model.printed(model.NOMINAL).items()]
    for corner in corners:
        log = folder / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(lines) + "\n" + extra)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "fused_20n,ss_cold,-2.5,%,extracted\nfused_20n,tt,-2.8,%,extracted\n"
                                       "code_sigma_20n,\"tt, sigma/mean of 25 samples\",0.013,,extracted\n")
    return folder


def test_linearity_has_a_line_for_each_corner(tmp_path):
    lines = datasheet.linearity(datasheet.model_runs(write_run(tmp_path)))
    assert len(lines) == 1 + len(datasheet.CORNERS)
    worst = float(lines[1].split(",")[1])
    # with dead time alone the worst error lies at full scale
    assert worst == pytest.approx(100 * model.worst_line_error(model.NOMINAL, 20e-9), abs=0.01)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        datasheet.model_runs(write_run(tmp_path, corners=("tt", "ff_hot")))


def test_transistor_points_must_be_printed(tmp_path):
    runs = datasheet.model_runs(write_run(tmp_path, extra="code_2n = 0.58\n"))
    with pytest.raises(model.ParameterError):
        datasheet.transistor_points(runs["tt"][1])


def test_table_puts_each_corner_in_its_column(tmp_path):
    lines = datasheet.table(datasheet.read_values(write_run(tmp_path)))
    assert lines[0] == "row,tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_low_supply,ss_hot,ff_cold,mismatch"
    assert "fused_20n,-2.8,-2.5,,,,,," in lines
    assert "code_sigma_20n,,,,,,,,0.013 (tt, sigma/mean of 25 samples)" in lines
