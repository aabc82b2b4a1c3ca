import pytest

from jackdaw import droop


def found(value=1e-5, **changes):
    values = {name: value for name in droop.names()}
    values.update(lsb_x=2e-4, lsb_y=1e-2, lsb_x_fine=1e-4, lsb_y_fine=5e-3)
    values.update(changes)
    return values


def write_run(folder, monkeypatch, values):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def test_droop_is_drift_over_own_step_and_z_uses_x():
    table = droop.droops(found(dv_t_lo_x_10ms=-1e-4, dv_t_lo_y_10ms=5e-3, dv_t_lo_z_10ms=2e-4))
    assert table["t", "lo", "x", "10ms"] == pytest.approx(0.5)
    assert table["t", "lo", "y", "10ms"] == pytest.approx(0.5)
    assert table["t", "lo", "z", "10ms"] == pytest.approx(1.0)


def test_worst_is_found_in_either_order():
    for first, second in ((3e-4, 1e-4), (1e-4, 3e-4)):
        table = droop.droops(found(dv_t_lo_x_10ms=first, dv_t_hi_x_10ms=-second))
        value, key = droop.worst(table, "t", "10ms")
        assert value == pytest.approx(1.5)
        assert key[1] == ("lo" if first > second else "hi")


def test_copies_and_holds_are_kept_apart():
    table = droop.droops(found(dv_plain_hi_z_10ms=1e-3, dv_t_hi_y_100ms=4e-2))
    assert droop.worst(table, "plain", "10ms")[0] == pytest.approx(5)
    assert droop.worst(table, "t", "100ms")[0] == pytest.approx(4)
    assert droop.worst(table, "t", "10ms")[0] == pytest.approx(0.05)


def test_step_of_wrong_sign_fails():
    with pytest.raises(ValueError):
        droop.droops(found(lsb_x=-2e-4))


def test_difference_is_kept_out_of_the_node_figure():
    table = droop.droops(found(dv_t_lo_xz_10ms=2e-4, dv_t_hi_z_10ms=-1e-4))
    assert droop.worst(table, "t", "10ms")[0] == pytest.approx(0.5)
    assert droop.worst(table, "t", "10ms", (droop.DIFFERENCE,))[0] == pytest.approx(1.0)


def test_one_copy_is_read_alone():
    values = {name: 1e-5 for name in droop.names(("t",))}
    values.update(lsb_x=2e-4, lsb_y=1e-2, lsb_x_fine=1e-4, lsb_y_fine=5e-3)
    assert not any(name.startswith(("dv_s_", "dv_plain_")) for name in values)
    table = droop.droops(values, ("t",))
    assert {key[0] for key in table} == {"t"}


def test_unknown_copy_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        droop.main(["t", "nocopy"])


def test_fine_range_divides_by_the_steps_to_vcm():
    values = found(dv_t_lo_x_10ms=-4e-5, dv_t_hi_y_10ms=1e-3, dv_t_lo_z_10ms=3e-5, lsb_x_fine=0.8e-4, lsb_y_fine=4e-3)
    fine = droop.droops(values, steps=droop.STEP_OF_FINE)
    assert fine["t", "lo", "x", "10ms"] == pytest.approx(0.5)
    assert fine["t", "hi", "y", "10ms"] == pytest.approx(0.25)
    assert fine["t", "lo", "z", "10ms"] == pytest.approx(0.375)
    base = droop.droops(values)
    assert base["t", "lo", "x", "10ms"] == pytest.approx(0.2)
    assert droop.worst(fine, "t", "10ms") == (pytest.approx(0.5), ("t", "lo", "x", "10ms"))


def test_fine_step_of_wrong_sign_fails():
    with pytest.raises(ValueError):
        droop.droops(found(lsb_y_fine=-5e-3), steps=droop.STEP_OF_FINE)


def test_main_prints_the_fine_figure(tmp_path, monkeypatch, capsys):
    values = found(dv_t_hi_z_10ms=-6e-5, dv_t_lo_x_10ms=2e-5)
    write_run(tmp_path, monkeypatch, values)
    droop.main(list(droop.COPIES))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["droop_fine_lsb"]) == pytest.approx(0.6)
    assert float(printed["droop_fine_hi_z_lsb"]) == pytest.approx(0.6)
    assert float(printed["droop_lsb"]) == pytest.approx(0.3)


def test_missing_fine_step_fails(tmp_path, monkeypatch):
    values = found()
    del values["lsb_y_fine"]
    write_run(tmp_path, monkeypatch, values)
    with pytest.raises(droop.ngspice.SimulationError):
        droop.main(list(droop.COPIES))


def test_pair_keeps_half_the_difference_and_cancels_the_shared_half():
    values = found(dv_t_lo_x_100ms=-1e-4, dv_mirror_lo_x_100ms=-0.6e-4, dv_t_lo_y_100ms=2e-3, dv_mirror_lo_y_100ms=-2e-3)
    shared, kept = droop.pair(values, "lo", "x", "100ms")
    assert shared == pytest.approx(-0.4)
    assert kept == pytest.approx(-0.1)
    shared, kept = droop.pair(values, "lo", "y", "100ms")
    assert shared == pytest.approx(0)
    assert kept == pytest.approx(0.2)


def test_pair_of_the_difference_is_over_the_step_at_x():
    values = found(dv_t_hi_xz_10ms=3e-5, dv_mirror_hi_xz_10ms=-1e-5)
    assert droop.pair(values, "hi", "xz", "10ms") == (pytest.approx(0.05), pytest.approx(0.1))


def test_worst_pair_is_found_in_either_order():
    for first, second in ((4e-5, 1e-5), (1e-5, 4e-5)):
        values = found(dv_t_lo_xz_100ms=first, dv_t_hi_xz_100ms=second, dv_mirror_lo_xz_100ms=0, dv_mirror_hi_xz_100ms=0)
        value, case = droop.worst_pair(values, "100ms")
        assert value == pytest.approx(0.1)
        assert case == ("lo" if first > second else "hi")


def test_pair_with_step_of_wrong_sign_fails():
    with pytest.raises(ValueError):
        droop.pair(found(lsb_y=-1e-2), "lo", "y", "10ms")


def test_main_prints_the_pair_beside_the_node_figure(tmp_path, monkeypatch, capsys):
    # the shared junction drift of 1 LSB on x and z leaves nothing in the pair, the side-dependent part stays
    values = found(0.0, dv_t_hi_x_100ms=-2.2e-4, dv_mirror_hi_x_100ms=-1.8e-4, dv_t_hi_z_100ms=-2e-4, dv_mirror_hi_z_100ms=-2e-4,
                   dv_t_hi_xz_100ms=-0.2e-4, dv_mirror_hi_xz_100ms=0.2e-4)
    write_run(tmp_path, monkeypatch, values)
    droop.main(list(droop.COPIES))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["droop_100ms_lsb"]) == pytest.approx(1.1)
    assert float(printed["droop_100ms_cds_lsb"]) == pytest.approx(0.1)
    assert float(printed["droop_cds_hi_x_100ms_shared_lsb"]) == pytest.approx(-1.0)
    assert float(printed["droop_cds_hi_x_100ms_kept_lsb"]) == pytest.approx(-0.1)
    assert float(printed["droop_cds_hi_z_100ms_kept_lsb"]) == pytest.approx(0)


def test_missing_mirror_drift_fails(tmp_path, monkeypatch):
    values = found()
    del values["dv_mirror_hi_xz_100ms"]
    write_run(tmp_path, monkeypatch, values)
    with pytest.raises(droop.ngspice.SimulationError):
        droop.main(list(droop.COPIES))


def test_mirror_without_t_fails(tmp_path, monkeypatch):
    write_run(tmp_path, monkeypatch, found())
    with pytest.raises(ValueError):
        droop.main(["s", droop.MIRROR])
