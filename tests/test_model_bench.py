import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model_blocks  # noqa: E402
from model_blocks import BenchError, Corner  # noqa: E402

CORE_LOG = """\
m_held              =  5.182852e-02
core 1 0.0518285 22.214 23.191
core 2 0.298285 128.725 129.709
Note: Simulation executed from .control section
"""

HEADER = """* {name}
.lib /kit/cornerMOSlv.lib mos_{process}
.option seed=1
.temp {temp}
.param vdd={vdd}
"""


def test_core_rows_are_read_in_order():
    rows = model_blocks.rows(CORE_LOG, "core", 2, 3)
    assert rows == [[0.0518285, 22.214, 23.191], [0.298285, 128.725, 129.709]]


@pytest.mark.parametrize("log", [
    CORE_LOG.replace("core 2 0.298285 128.725 129.709\n", ""),
    CORE_LOG.replace("129.709", "nan"),
    CORE_LOG.replace("129.709", "1.2e"),
    CORE_LOG.replace("129.709", ""),
    CORE_LOG.replace("core 2", "core 1"),
    CORE_LOG + "core 3 0.3 130 131\n",
    "",
])
def test_missing_or_garbled_core_rows_fail(log):
    with pytest.raises(BenchError):
        model_blocks.rows(log, "core", 2, 3)


def test_figure_is_read_once():
    assert model_blocks.figure("comparator_noise_uv = 93.0\n", "comparator_noise_uv") == 93.0
    for log in ("", "comparator_noise_uv = \n", "comparator_noise_uv = nan\n",
                "comparator_noise_uv = 93\ncomparator_noise_uv = 94\n"):
        with pytest.raises(BenchError):
            model_blocks.figure(log, "comparator_noise_uv")


def test_core_run_reaches_the_top_level_at_slow_corners():
    # 0.30 V is 128.6 clocks at typical and about 141 at the slow corner
    assert model_blocks.core_clocks(0.30) == 163
    assert model_blocks.core_clocks(0.16) == 91
    assert model_blocks.core_clocks(0.02) == 19
    assert model_blocks.core_clocks(0.40) == 170


def test_level_core_is_the_linearity_bench_fixture():
    text = model_blocks.level_core()
    assert text.startswith(".subckt level_core") and text.rstrip().endswith(".ends level_core")
    assert "ramp_core" in text


def corner(tmp_path, name, process, temp, vdd):
    path = tmp_path / f"{name}.spice"
    path.write_text(HEADER.format(name=name, process=process, temp=temp, vdd=vdd))
    return Corner(path, tmp_path / "cells.spice", float(temp))


def test_typical_corner_is_its_own_production_corner(tmp_path):
    typical = corner(tmp_path, "tt", "tt", 27, 1.2)
    assert model_blocks.production_corner(tmp_path, typical) is typical


def test_slow_corner_is_trimmed_at_1v2_and_27c(tmp_path):
    slow = corner(tmp_path, "ss_cold", "ss", 0, 1.08)
    production = model_blocks.production_corner(tmp_path, slow)
    assert production is not slow
    text = production.header.read_text()
    assert "mos_ss" in text and ".temp 27" in text and ".param vdd=1.2" in text
    assert production.temp_c == 27.0 and production.netlist == slow.netlist


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                     "SIGNOFF_DIR"])
def test_missing_signoff_setting_fails(missing):
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_TEMP": "27",
               "SIGNOFF_DIR": "/tmp"}
    del environ[missing]
    with pytest.raises(BenchError):
        model_blocks.corner_settings(environ)
    with pytest.raises(BenchError):
        model_blocks.corner_settings({**environ, missing: "x", "SIGNOFF_TEMP": "warm"})


def test_failed_simulation_is_an_error(tmp_path):
    deck = "* failing run\n.control\necho \"error: no comparator edge\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(BenchError):
        model_blocks.run(tmp_path, "failing", deck)


def test_noise_search_lines_are_in_the_noise_bench():
    text = (ROOT / "bench/noise.spice").read_text()
    for old, _ in model_blocks.NOISE_SEARCH:
        assert text.count(old) == 1


def test_noise_bench_without_its_search_lines_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench/noise.spice").write_text("* noise\n.control\n.endc\n.end\n")
    monkeypatch.setattr(model_blocks, "ROOT", tmp_path)
    corner = Corner(tmp_path / "header.spice", tmp_path / "cells.spice", 27.0)
    with pytest.raises(BenchError, match="noise.spice"):
        model_blocks.comparator_noise(tmp_path, "noise", corner)
