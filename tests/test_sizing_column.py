import pytest

from tapram.sizing import column


def write_models(folder):
    path = folder / "models_global.spice"
    path.write_text(".param\n"
                    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    return path


def test_pelgrom_reads_each_device(tmp_path):
    models = write_models(tmp_path)
    assert column.pelgrom("nfet_01v8", models) == pytest.approx(3.356e-3)
    assert column.pelgrom("pfet_01v8", models) == pytest.approx(5.856e-3)


def test_pelgrom_missing_device_fails(tmp_path):
    models = write_models(tmp_path)
    with pytest.raises(ValueError):
        column.pelgrom("nfet_01v8_lvt", models)


def test_threshold_sigma_area_and_geometry(tmp_path):
    models = write_models(tmp_path)
    assert column.threshold_sigma("pfet_01v8", 1.0, 1.0, models) == pytest.approx(5.856e-3)
    assert column.threshold_sigma("pfet_01v8", 2.0, 2.0, models) == pytest.approx(2.928e-3)
    # nfet_01v8 adds the kit's geometry factor: 1.056 x 1.210 x 1.055 at 1 x 1 um
    assert column.threshold_sigma("nfet_01v8", 1.0, 1.0, models) == pytest.approx(4.524e-3, rel=1e-3)
    small = column.threshold_sigma("nfet_01v8", 1.0, 0.15, models)
    large = column.threshold_sigma("nfet_01v8", 2.0, 0.3, models)
    assert small / large == pytest.approx(3.29, rel=0.01)
