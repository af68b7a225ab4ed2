import pytest

from vband import model_band
from vband.model import ModelError


def test_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# section 1 gain_db = 7.2\ngain_ss_db = 23.17\npsat_dbm = 9.49\nnot a figure\n")
    assert model_band.figures(log) == {"gain_ss_db": 23.17, "psat_dbm": 9.49}


def test_log_without_figures_is_an_error(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("drive_post: no steps\n")
    with pytest.raises(ModelError):
        model_band.figures(log)


def test_supply_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    assert model_band.header_vdd(header) == "1.2"
    header.write_text("* tt\n")
    with pytest.raises(ModelError):
        model_band.header_vdd(header)
