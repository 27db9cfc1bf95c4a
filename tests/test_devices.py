from pathlib import Path

import pytest

from bamco import devices

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def table(monkeypatch):
    def use(name):
        monkeypatch.setattr(devices, "table_path", lambda device, length: CASES / name)
    return use


def test_at_gm_id_interpolates_every_column(table):
    table("devices_table.csv")
    # gm/ID 14 lies halfway between the rows at 0.5 V and 0.6 V
    row = devices.at_gm_id("sg13_lv_nmos", 0.13, 14.0)
    assert row == pytest.approx({"vgs_v": 0.55, "id_ua_per_um": 7.0, "gm_id_per_v": 14.0,
                                 "gm_gds": 25.0, "ft_ghz": 22.5, "cgg_ff_per_um": 1.15})


def test_at_gm_id_table_ends(table):
    table("devices_table.csv")
    assert devices.at_gm_id("sg13_lv_nmos", 0.13, 20.0)["vgs_v"] == pytest.approx(0.4)
    assert devices.at_gm_id("sg13_lv_nmos", 0.13, 8.0)["vgs_v"] == pytest.approx(0.7)


@pytest.mark.parametrize("gm_id", [7.9, 20.1, float("nan")])
def test_at_gm_id_outside_the_table_raises(table, gm_id):
    table("devices_table.csv")
    with pytest.raises(ValueError, match="outside"):
        devices.at_gm_id("sg13_lv_nmos", 0.13, gm_id)


def test_at_gm_id_reads_the_strong_inversion_side(table):
    table("devices_hump.csv")
    row = devices.at_gm_id("sg13_hv_nmos", 0.45, 14.0)
    assert row["vgs_v"] == pytest.approx(0.55)
    assert row["id_ua_per_um"] == pytest.approx(7.0)


@pytest.mark.parametrize("name", ["devices_nan.csv", "devices_short_row.csv",
                                  "devices_five_columns.csv"])
def test_garbled_table_raises(table, name):
    table(name)
    with pytest.raises(ValueError):
        devices.at_gm_id("sg13_lv_nmos", 0.13, 14.0)


def test_missing_table_raises(table):
    table("devices_absent.csv")
    with pytest.raises(OSError):
        devices.at_gm_id("sg13_lv_nmos", 0.13, 14.0)
