"""The model bench's own files and names, on a synthetic loop with known parameters."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import model
from model import ota
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_inputs():
    """The OTA's half circuit near its tt values at beta 0.8, a 25 ohm switch."""
    half = dict(gm_input=1.7e-3, gm_second=1.7e-3, gm_third=12e-3, gm_pullup=6.8e-3, gm_dfc=11.7e-3,
                g_first=91e-6, g_second=43e-6, g_dfc=780e-6, g_output=810e-6, c_first=0.51e-12,
                c_second=0.64e-12, c_dfc=0.21e-12, c_output=0.14e-12, miller_first=2.04e-12,
                miller_second=0.77e-12, tail_current=375e-6, first_load=0.14e-12, output_load=2.52e-12)
    frequency = np.array([10 ** (4 + k / 20) for k in range(127)])
    levels = 0.6 + np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])
    return {
        "vdd": 1.2, "temperature": 27.0, "code": 3, "sampling_capacitance": 1e-12,
        "feedback_factor": 0.8, "dc_gain": 1.5e4,
        "ota_noise": 250e-6, "source_resistance": 50.0, "reset_resistance": 260.0, "period": 50e-9,
        "hold_time": 24e-9, "hold_delay": 0.4e-9,
        "switch_levels": levels,
        "switch_resistance": 24 + 15 * (levels - 0.6), "loop_frequency": frequency,
        "loop_gain": 0.8 * ota.gain(ota.Amplifier(**half), frequency),
        "static_output": np.linspace(-0.65, 0.65, 27), "static_input": np.linspace(-0.65, 0.65, 27) / 1.5e4,
        "offset_time": np.array([0.0, 24e-9]), "offset_output": np.array([50e-6, 50e-6]),
        **half,
    }


def test_every_model_figure_has_a_unit_and_a_printed_name():
    module = bench()
    results = model.evaluate(model.inputs_from(synthetic_inputs()))
    figures = results.figures()
    assert set(figures) - {"sfdr_db"} <= set(module.PRINTED)
    lines = module.parameter_lines(synthetic_inputs(), figures).splitlines()
    scalars = [name for name, value in synthetic_inputs().items() if np.ndim(value) == 0]
    assert [line.split()[0] for line in lines] == scalars + [name for name in figures if name not in scalars]
    assert "sampling_capacitance = 1e-12 F" in lines


def test_parameter_lines_refuse_a_quantity_without_a_unit():
    with pytest.raises(MeasureError):
        bench().parameter_lines({"vdd": 1.2}, {"new_figure": 1.0})


def test_level_names():
    module = bench()
    assert [module.level_name(offset) for offset in (-0.3, 0.0, 0.1)] == [
        "cm_minus_0p30v", "cm", "cm_plus_0p10v"]


def test_step_and_spectrum_files(tmp_path):
    module = bench()
    module.write_step(tmp_path / "step.txt", [0.0, 1e-9], [0.0, 0.25], [0.01, 0.2])
    rows = (tmp_path / "step.txt").read_text().splitlines()
    assert rows[0] == "time model transistor" and len(rows) == 3
    assert [float(value) for value in rows[2].split()] == [1e-9, 0.25, 0.2]
    module.write_spectrum(tmp_path / "spectrum.txt", [0.0, 1e6], [-float("inf"), 0.0])
    rows = (tmp_path / "spectrum.txt").read_text().splitlines()
    assert rows == ["frequency power_db", "0.00000000e+00 -300", "1.00000000e+06 0"]


def test_loop_deck_runs_the_model_code_without_the_hold_check():
    module = bench()
    body = module.loop_figures.single_code_body(module.CODE)
    assert f"foreach code {module.CODE}\n" in body
    assert "hold_tran" not in body and "hold_op" not in body
    assert body.count("ac dec") == 2 and "alterparam vstep = 0" in body


def test_open_loop_deck_holds_the_inputs_on_the_bench_loop():
    body = bench().open_loop_body()
    assert "einp ampp_dc 0 xdut.vcmi 0 1" not in body
    assert "einp ampp_dc 0 vol='v(xdut.vcmi) + close*0.5*v(slow)'" in body
    assert "dc vlevel -0.65 0.65 0.05" in body
    assert body.index("alterparam close = 1") < body.index("dc vlevel") < body.index("alterparam close = 0")
    assert body.index("alterparam close = 0") < body.index("tran ")


def test_deck_edits_refuse_a_changed_bench():
    module = bench()
    with pytest.raises(MeasureError):
        module.replace_once("op\nop\n", r"^op$", "", "deck")
    with pytest.raises(MeasureError):
        module.replace_once("ac dec 20 1 1g\n", module.loop_figures.HOLD_CHECK, "", "deck")


CAPS_SCHEMATIC = """.subckt fa_caps sump sumn platep platen vcmi p1ab vss
XCSP sump platep cap_cmim w=25.8u l=25.8u
.ends fa_caps
"""
NETS = dict(sump="a", sumn="b", platep="c", platen="d", vcmi="e", p1ab="f", vss="0")


def test_caps_instance_follows_the_simulated_port_order():
    module = bench()
    assert module.caps_instance("x1", CAPS_SCHEMATIC, **NETS) == "x1 a b c d e f 0 fa_caps"
    extracted = "* fa_caps, extracted\n.SUBCKT fa_caps vss p1ab vcmi platen platep sumn sump\n.ENDS\n"
    assert module.caps_instance("x1", extracted, **NETS) == "x1 0 f e d c b a fa_caps"


def test_caps_instance_refuses_a_missing_or_changed_leaf():
    module = bench()
    with pytest.raises(MeasureError):
        module.caps_instance("x1", ".subckt bootsw in out ph phb vdd vss\n.ends\n", **NETS)
    with pytest.raises(MeasureError):
        module.caps_instance("x1", CAPS_SCHEMATIC + CAPS_SCHEMATIC, **NETS)
    with pytest.raises(MeasureError):
        module.caps_instance("x1", CAPS_SCHEMATIC.replace(" vss\n", "\n", 1), **NETS)
    with pytest.raises(MeasureError):
        module.caps_instance("x1", CAPS_SCHEMATIC, **{**NETS, "vdd": "g"})


def test_switch_deck_measures_the_leaf_resets_and_capacitor():
    body = bench().switch_body(CAPS_SCHEMATIC)
    assert "xreset resetforward resetreverse resetforward resetreverse reference p1ab 0 fa_caps" in body
    assert "xsample sense 0 ramp 0 0 0 0 fa_caps" in body
    assert "let ramp_current = i(vsense)" in body
    assert "vresetforward resetforward reference 0.01" in body
    assert "vresetreverse resetreverse reference -0.01" in body
    assert "cap_cmim" not in body and "sg13_lv_pmos" not in body
