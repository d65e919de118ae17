import numpy as np
import pytest

from tapram import tables


def write_mos(folder, corner="tt", drop_rows=0):
    l_axis = np.array([0.15, 1.0])
    vgs_axis = np.array([0.0, 0.9, 1.8])
    vds_axis = np.array([0.1, 1.8])
    grid = np.stack(np.meshgrid(l_axis, vgs_axis, vds_axis, indexing="ij"), axis=-1).reshape(-1, 3)
    l, vgs, vds = grid.T
    current = 1e-4 * vgs**2 / l * (1 + 0.1 * vds)
    gm = 2e-4 * vgs / l * (1 + 0.1 * vds)
    gds = 1e-5 * vgs**2 / l
    cgg = 1e-15 * l + 0 * vgs
    vth = 0.5 + 0.1 * l - 0.01 * vds
    data = np.column_stack([grid, current, gm, gds, cgg, vth])
    if drop_rows:
        data = data[:-drop_rows]
    path = folder / corner / "nfet_01v8.txt"
    tables._write_table(path, {"l_axis": l_axis, "vgs_axis": vgs_axis, "vds_axis": vds_axis},
                        ["l", "vgs", "vds", "id", "gm", "gds", "cgg", "vth"], data)
    return path


def test_mos_shapes_and_values(tmp_path):
    write_mos(tmp_path)
    table = tables.mos("nfet_01v8", "tt", root=tmp_path)
    assert table["id"].shape == (2, 3, 2)
    assert table["vth"].shape == (2, 2)
    assert table["id"][1, 2, 1] == pytest.approx(1e-4 * 1.8**2 * 1.18, rel=1e-5)
    assert table["vth"][0, 1] == pytest.approx(0.5 + 0.015 - 0.018, rel=1e-5)


def test_lookup_interpolates_and_ratios(tmp_path):
    write_mos(tmp_path)
    middle = tables.lookup("nfet_01v8", "cgg", 0.575, 0.9, 0.1, "tt", root=tmp_path)
    assert middle == pytest.approx(0.575e-15, rel=1e-5)
    gm_id = tables.lookup("nfet_01v8", "gm_id", 1.0, 1.8, 1.8, "tt", root=tmp_path)
    assert gm_id == pytest.approx(2 / 1.8, rel=1e-5)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.mos("pfet_01v8", "tt", root=tmp_path)


def test_truncated_table_raises(tmp_path):
    write_mos(tmp_path, corner="ss_cold", drop_rows=3)
    with pytest.raises(tables.TableError):
        tables.mos("nfet_01v8", "ss_cold", root=tmp_path)


def test_garbled_table_raises(tmp_path):
    path = write_mos(tmp_path, corner="ff_hot")
    text = path.read_text().splitlines()
    text[-1] = text[-1][: len(text[-1]) // 2]
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TableError):
        tables.mos("nfet_01v8", "ff_hot", root=tmp_path)


def test_inverter_table_reads_back(tmp_path):
    wn, cload = np.array([0.42, 0.84]), np.array([2e-15, 20e-15])
    rows = [[w, c, 1e-11 + c / (w * 1e-4), 2e-11 + c / (w * 1e-4)] for w in wn for c in cload]
    tables._write_table(tmp_path / "tt" / "inverter.txt",
                        {"wn": wn, "cload": cload, "wp": 2 * wn, "cin_per_um": [1.3e-15]},
                        ["wn", "cload", "tphl", "tplh"], np.array(rows))
    inverter = tables.inverter("tt", root=tmp_path)
    assert inverter["tphl"].shape == (2, 2)
    assert inverter["tplh"][1, 0] > inverter["tphl"][1, 0]
    assert inverter["tphl"][0, 1] > inverter["tphl"][0, 0]
    assert inverter["cin_per_um"] == pytest.approx(1.3e-15)


def test_unknown_corner_rejected(tmp_path):
    with pytest.raises(ValueError):
        tables.mos("nfet_01v8", "hot", root=tmp_path)
