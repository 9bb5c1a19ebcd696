import pytest

from oratank import drift

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"core_function,{where},{value},GHz,layout\n" for where, value in rows))
    return path


def grid(corner, code, values):
    places = [(0, 1.14), (0, 1.26), (100, 1.14), (100, 1.26)]
    return [(f"{corner} code={code}.0 temp={temp}.0 vdd={vdd}", value) for (temp, vdd), value in zip(places, values)]


def test_drift_of_a_whole_grid(tmp_path):
    path = write(tmp_path, grid("tt", 4, [2.3760, 2.3800, 2.3810, 2.3850]))
    over_temp, over_supply, span = drift.drift(drift.read_points(path)[("tt", 4)])
    assert over_temp == pytest.approx(5.0)
    assert over_supply == pytest.approx(4.0)
    assert span == pytest.approx(9.0)


def test_table_lists_each_corner_and_code(tmp_path):
    path = write(tmp_path, grid("tt", 0, [2.8, 2.801, 2.802, 2.803]) + grid("ss_cold", 7, [2.2, 2.2, 2.2, 2.2]))
    text = drift.table(drift.read_points(path))
    assert "| ss_cold | 7 |" in text and "| tt | 0 |" in text


def test_missing_point_fails(tmp_path):
    path = write(tmp_path, grid("tt", 4, [2.376, 2.38, 2.381, 2.385])[:3])
    with pytest.raises(drift.DriftError):
        drift.drift(drift.read_points(path)[("tt", 4)])


def test_run_without_grid_fails(tmp_path):
    path = write(tmp_path, [("tt code=4.0", 2.38)])
    with pytest.raises(drift.DriftError):
        drift.read_points(path)


def test_missing_file_fails(tmp_path):
    assert drift.main([str(tmp_path / "none.csv")]) == 1


def test_unreadable_value_fails(tmp_path):
    path = write(tmp_path, [("tt code=4.0 temp=0.0 vdd=1.14", "nan?")])
    with pytest.raises(drift.DriftError):
        drift.read_points(path)
