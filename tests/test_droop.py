import pytest

from jackdaw import droop


def found(value=1e-5, **changes):
    values = {name: value for name in droop.names()}
    values.update(lsb_x=2e-4, lsb_y=1e-2)
    values.update(changes)
    return values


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
    values.update(lsb_x=2e-4, lsb_y=1e-2)
    assert not any(name.startswith(("dv_s_", "dv_plain_")) for name in values)
    table = droop.droops(values, ("t",))
    assert {key[0] for key in table} == {"t"}


def test_unknown_copy_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError):
        droop.main(["t", "nocopy"])
