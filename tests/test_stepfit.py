import pytest

from epiresidualcount import stepfit


def write_samples(folder, name, values, log="run.log"):
    for number, value in values.items():
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / log).write_text(f"title\n{name} = {value}\n")


def test_exact_line_is_found(tmp_path):
    steps = {n: 10.0 * n for n in range(1, 9)}
    write_samples(tmp_path / "mc", "code_20n", {n: 6.0 - 0.001 * s for n, s in steps.items()}, "post.log")
    write_samples(tmp_path / "step", "step_uv", steps)
    slope, intercept, r_squared = stepfit.fit(list(steps.values()), [6.0 - 0.001 * s for s in steps.values()])
    assert slope == pytest.approx(-0.001)
    assert intercept == pytest.approx(6.0)
    assert r_squared == pytest.approx(1.0)
    assert stepfit.main(["stepfit", str(tmp_path / "mc"), str(tmp_path / "step")]) == 0


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path / "mc", "code_20n", {1: 6.0, 2: 6.1, 3: 5.9})
    write_samples(tmp_path / "step", "other", {1: 1.0, 2: 2.0, 3: 3.0})
    assert stepfit.main(["stepfit", str(tmp_path / "mc"), str(tmp_path / "step")]) == 1


def test_empty_folder_fails(tmp_path):
    (tmp_path / "mc").mkdir()
    (tmp_path / "step").mkdir()
    assert stepfit.main(["stepfit", str(tmp_path / "mc"), str(tmp_path / "step")]) == 1
