from epiresidualcount import crossings


def test_rows_and_failed_runs_are_listed(tmp_path, capsys):
    (tmp_path / "startup.ss_cold_high_supply.log").write_text(
        "startup ss_cold_high_supply: settle_us=0.35\n"
        "row comp_startup, met: 0.3546 us (at most 5) at ss_cold_high_supply\n")
    (tmp_path / "delay.ff_hot_low_supply.log").write_text(
        "row reset_delay, missed on the schematic: 16.2 ns (at most 15) at ff_hot_low_supply\n")
    (tmp_path / "loop.ff_hot_high_rc.log").write_text("SIGNOFF ERROR: ngspice stopped\n")
    assert crossings.main(["crossings", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "     - 0.3546 us (at most 5) at ss_cold_high_supply" in captured.out
    assert "     - missed on the schematic" in captured.out
    assert "SIGNOFF ERROR: ngspice stopped" in captured.out
    assert "3 runs, 2 misses or failed runs" in captured.err


def test_no_logs_fails(tmp_path):
    assert crossings.main(["crossings", str(tmp_path)]) == 1
