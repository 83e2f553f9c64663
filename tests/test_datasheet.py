"""Datasheet tables and plots on small run folders with known answers."""

import json
import sys
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables  # noqa: E402
from plots import held_step, model_spectrum, trim_curve  # noqa: E402
from test_figures import write_hold_table  # noqa: E402

CORNERS = [{"name": "tt", "vdd": 1.2}, {"name": "ss_hot", "vdd": 1.08}]
SETTLING = {"name": "settling", "figure": "hold.error_pct", "max": 0.1, "unit": "%", "about": "held error",
            "own": False}
GAIN = {"name": "gain", "figure": "ol.dc_gain_db", "min": 72, "unit": "dB", "about": "DC gain", "own": False}
SFDR = {"name": "sfdr", "figure": "model.sfdr_db", "min": 66, "unit": "dB", "about": "SFDR", "own": False}
STRETCH = dict(SETTLING, name="settling_stretch", max=0.05, stretch=True)
CONFIG = {"path": "signoff/sha.toml", "name": "sha", "corners": CORNERS, "extracted": ["ota"],
          "rows": [SETTLING, GAIN, SFDR, STRETCH]}
VALUES_HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, benches=("hold", "ol")):
    for bench in benches:
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
    return tmp_path


def report(**statuses):
    return {"items": {name: {"name": name, "status": status} for name, status in statuses.items()},
            "notes": ["stretch row settling_stretch, missed on the schematic: 0.08 %"], "verdict": "OPEN"}


def test_results_rows_give_each_corner_its_figure_and_the_worst(tmp_path):
    run = run_folder(tmp_path)
    values = {"settling": [("tt", 0.03, "%", "schematic"), ("ss_hot", 0.08, "%", "schematic")],
              "gain": [("ss_hot", 77.0, "dB", "schematic"), ("tt", 83.6, "dB", "schematic")],
              "settling_stretch": [("tt", 0.03, "%", "schematic"), ("ss_hot", 0.08, "%", "schematic")]}
    verdicts = report(settling="pass", gain="pass", sfdr="fail")
    pending = {"sha:spec:sfdr"}

    settling = tables.build_row(CONFIG, SETTLING, run, values, verdicts, pending)
    assert settling["cells"] == {"tt": "0.0300", "ss_hot": "0.0800"}
    assert settling["worst"] == (0.08, "ss_hot")
    assert settling["source"] == "schematic blocks, OTA extracted"
    assert settling["status"] == "met"

    gain = tables.build_row(CONFIG, GAIN, run, values, verdicts, pending)
    assert gain["worst"] == (77.0, "ss_hot")
    assert tables.limit_text(GAIN) == "at least 72 dB"

    stretch = tables.build_row(CONFIG, STRETCH, run, values, verdicts, pending)
    assert stretch["status"] == "missed (stretch, gates nothing)"

    sfdr = tables.build_row(CONFIG, SFDR, run, values, verdicts, pending)
    assert sfdr["cells"] == {"tt": "not run", "ss_hot": "not run"}
    assert sfdr["source"] == "model"
    assert sfdr["status"] == "not run, in signoff/pending"

    text = "\n".join(tables.missed_lines([settling, gain, stretch, sfdr]))
    assert "``settling_stretch``: 0.0800 % at ss_hot, against at most 0.05 %" in text
    assert "``sfdr``: no figure" in text
    assert "``gain``" not in text and "``settling``:" not in text


def test_worst_takes_the_value_past_the_limit_in_either_order():
    assert tables.worst(SETTLING, [0.02, 0.09]) == tables.worst(SETTLING, [0.09, 0.02]) == 0.09
    assert tables.worst(GAIN, [80.0, 75.0]) == tables.worst(GAIN, [75.0, 80.0]) == 75.0
    pick = {"min": 1, "max": 6}
    assert tables.worst(pick, [7, 2]) == tables.worst(pick, [2, 7]) == 7
    assert tables.worst(pick, [0, 6]) == 0


def test_a_bench_that_ran_without_values_fails(tmp_path):
    run = run_folder(tmp_path)
    with pytest.raises(tables.DatasheetError, match="no values of row settling"):
        tables.build_row(CONFIG, SETTLING, run, {}, report(settling="pass"), set())


def test_a_row_without_a_verdict_fails(tmp_path):
    run = run_folder(tmp_path)
    values = {"settling": [("tt", 0.03, "%", "schematic")]}
    with pytest.raises(tables.DatasheetError, match="no verdict"):
        tables.build_row(CONFIG, SETTLING, run, values, report(gain="pass"), set())


def test_a_place_outside_the_corners_fails(tmp_path):
    run = run_folder(tmp_path)
    values = {"settling": [("typical", 0.03, "%", "schematic")]}
    with pytest.raises(tables.DatasheetError, match="names no corner"):
        tables.build_row(CONFIG, SETTLING, run, values, report(settling="pass"), set())


def test_values_csv_is_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "settling,tt,0.03,%,schematic\nsettling,ss_hot,0.08,%,schematic\n")
    assert tables.read_values(path) == {"settling": [("tt", 0.03, "%", "schematic"),
                                                     ("ss_hot", 0.08, "%", "schematic")]}
    for text in ("row,corner,value,unit,netlist\nsettling,tt,0.03,%,schematic\n",
                 VALUES_HEADER + "settling,tt,fast,%,schematic\n",
                 VALUES_HEADER + "settling,tt,nan,%,schematic\n",
                 VALUES_HEADER + "settling,tt,0.03,%\n",
                 VALUES_HEADER):
        path.write_text(text)
        with pytest.raises(tables.DatasheetError):
            tables.read_values(path)
    with pytest.raises(tables.DatasheetError):
        tables.read_values(tmp_path / "missing.csv")


def test_a_report_without_its_spec_section_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": [], "notes": []}}}))
    assert tables.read_report(path)["verdict"] == "OPEN"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"lvs": {}}}))
    with pytest.raises(tables.DatasheetError, match="no readable spec section"):
        tables.read_report(path)
    path.write_text("{")
    with pytest.raises(tables.DatasheetError):
        tables.read_report(path)


def write_trim(folder, differences, errors, code, best):
    folder.mkdir(parents=True)
    lines = [f"diff_code{c}_mv = {value}" for c, value in enumerate(differences)]
    lines += [f"error_code{c}_mv = {value}" for c, value in enumerate(errors)]
    lines += ["resolution_mv = 0.001", f"code = {code}", f"best_code = {best}", f"code_distance = {abs(code - best)}",
              "error_pct = 0.03", "error_40_pct = 0.2"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_trim_tables_mark_the_pick_and_the_exhaustive_best(tmp_path):
    trim = tmp_path / "sha" / "spec" / "trim"
    write_trim(trim / "tt", [0.8, 0.6, 0.4, 0.2, 0.1, 0.05, 0.3, 0.5], [0.2] * 8, 5, 1)
    write_trim(trim / "ss_hot", [0.1, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.9], [0.05] + [0.3] * 7, 0, 0)
    text = "\n".join(tables.trim_section(tmp_path, ["tt", "ss_hot"]))
    assert "   * - tt\n     - 5\n     - 1\n     - 4\n     - 2\n" in text
    differences, errors = text.split("Worst 20 MS/s")
    assert "   * - 5\n     - **50.0**\n     - 300.0\n" in differences
    assert "   * - 0\n     - 800.0\n     - **100.0**\n" in differences
    assert "   * - 0\n     - 200.0\n     - **50.0**\n" in errors
    assert "   * - 1\n     - **200.0**\n     - 300.0\n" in errors
    assert errors.count("**") == 4 and differences.count("**") == 4


def test_trim_analysis_gives_the_static_floor_against_the_residue_change(tmp_path):
    folder = tmp_path / "sha" / "spec" / "trim" / "tt"
    write_trim(folder, [0.1] * 8, [0.1] * 8, 3, 0)
    residues = [80, 40, 20, 10, 0, -10, -20, -30]
    lines = [f"residue20_code{c}_uv = {value}" for c, value in enumerate(residues)]
    lines += [f"residue32_code{c}_uv = {4 * value}" for c, value in enumerate(residues)]
    lines += ["static_plus_uv = -15", "static_minus_uv = 120"]
    with (folder / "command.log").open("a") as log:
        log.write("\n".join(lines) + "\n")
    text = "\n".join(tables.trim_analysis_section(tmp_path, ["tt"]))
    # steps of 10 and 10 uV either side of code 3, against a floor of 120 uV
    assert "   * - tt\n     - 3\n     - -15.0\n     - 120.0\n     - 10.0\n     - 12.0\n" in text
    assert "   * - 3\n     - **10.0**\n" in text
    assert "   * - 3\n     - **40.0**\n" in text
    assert tables.residue_change(residues, 0) == 40
    assert tables.residue_change(residues, 7) == 10
    assert tables.residue_change(list(reversed(residues)), 7) == 40


def test_trim_analysis_without_its_figures_fails(tmp_path):
    write_trim(tmp_path / "sha" / "spec" / "trim" / "tt", [0.1] * 8, [0.1] * 8, 3, 3)
    with pytest.raises(tables.DatasheetError, match="no figure static_plus_uv"):
        tables.trim_analysis_section(tmp_path, ["tt"])


def test_trim_without_a_figure_or_with_a_garbled_line_fails(tmp_path):
    folder = tmp_path / "sha" / "spec" / "trim" / "tt"
    write_trim(folder, [0.1] * 8, [0.1] * 8, 3, 3)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("best_code = 3\n", ""))
    with pytest.raises(tables.DatasheetError, match="no figure best_code"):
        tables.trim_section(tmp_path, ["tt"])
    log.write_text(log.read_text() + "trim: the loop run stopped\n")
    with pytest.raises(tables.DatasheetError, match="cannot read"):
        tables.trim_section(tmp_path, ["tt"])


def test_area_counts_the_plates_and_scales_the_devices_by_the_drawn_blocks(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "parts.spice").write_text(
        ".subckt ota a b\nXC a b cap_cmim w=10u l=10u\nXM a b b b sg13_lv_nmos w=10u l=1u\n.ends ota\n"
        ".subckt sw a b\nXM a b b b sg13_lv_nmos w=5u l=2u\n.ends sw\n"
        ".subckt fa a b\nx1 a b sw\nx2 a b sw\nx3 b a sw\n.ends fa\n"
        ".subckt sha a b\nxota a b ota\nxfa a b fa\nXC a b cap_cmim w=20u l=20u\nXM a b b b sg13_lv_pmos w=2u l=1u\n"
        "XR a b b rppd w=0.5u l=6u\nXW a b cparasitic c=10f\n.ends sha\n")

    def report(name, area):
        (tmp_path / name).mkdir()
        (tmp_path / name / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {
            "spec": {"items": [], "notes": []},
            "drc": {"items": [{"text": "no violation"}]},
            "lvs": {"items": [{"text": "devices match"}], "figures": {f"{name}.area_um2": {"value": area}}}}}))

    report("ota", 1100.0)
    report("sw", 300.0)
    cells = tables.subcircuits(circuits)
    assert tables.instances(cells, "sha", "sw") == 3
    assert tables.device_area(cells, "sha", skip=("ota", "sw")) == pytest.approx((400.0, 5.0))
    text = "\n".join(tables.area_section(tmp_path, tmp_path, drawn=("ota", "sw")))
    # drawn: 1100 + 3 * 300; beside their plates 1000 + 300 um2 for 10 + 10 um2 of devices, 65 um2
    # per um2; the rest: 400 + 5 * 65 = 725, rounded to 700; the whole: 2000 + 725 = 2725
    assert "     - 1100\n" in text and "     - 900\n" in text and "     - 700\n" in text
    assert "     - 2700\n" in text and "     - 3\n" in text


def test_area_fails_without_a_drawn_block(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "parts.spice").write_text(".subckt sha a b\nXM a b b b sg13_lv_pmos w=2u l=1u\n.ends sha\n"
                                          ".subckt sw a b\nXM a b b b sg13_lv_nmos w=5u l=2u\n.ends sw\n")
    with pytest.raises(tables.DatasheetError, match="places no sw"):
        tables.area_section(tmp_path, tmp_path, drawn=("sw",))


def test_area_fails_on_an_unknown_device(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "parts.spice").write_text(".subckt sha a b\nXD a b diodevdd_2kv\n.ends sha\n")
    with pytest.raises(tables.DatasheetError, match="unknown device"):
        tables.device_area(tables.subcircuits(circuits), "sha")


def test_spectrum_plot_of_the_synthetic_model_run(tmp_path):
    run = tmp_path / "build" / "signoff"
    folder = run / "sha" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "spectrum.txt").write_text((ROOT / "tests" / "cases" / "model_spectrum.txt").read_text())
    frequency, power = model_spectrum.spectrum(folder / "spectrum.txt")
    assert power[frequency.index(9.375e6)] == 0.0 == max(power)
    assert sorted(power)[-2] == -71.5

    out = tmp_path / "spectrum.png"
    code = model_spectrum.main([str(run), "--clone", str(ROOT), "--commit", "abc1234", "--about", "synthetic",
                                "--out", str(out)])
    assert code == 0
    with Image.open(out) as picture:
        assert picture.size == (700, 450)
    assert out.stat().st_size < 80_000


def test_spectrum_plot_fails_without_or_with_a_garbled_spectrum(tmp_path):
    run = tmp_path / "signoff"
    arguments = [str(run), "--clone", str(ROOT), "--commit", "abc1234", "--about", "synthetic",
                 "--out", str(tmp_path / "spectrum.png")]
    assert model_spectrum.main(arguments) == 1
    folder = run / "sha" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "spectrum.txt").write_text("frequency power_db\n0 -100\n1e6 -90 3\n2e6 0\n")
    assert model_spectrum.main(arguments) == 1
    (folder / "spectrum.txt").write_text("frequency power_db\n0 -100\n1e6 -90\n2e6 -80\n")
    assert model_spectrum.main(arguments) == 1
    assert not (tmp_path / "spectrum.png").exists()


def test_held_level_error_and_its_settling(tmp_path):
    (tmp_path / "hold.setup").write_text("warmup = 100e-9\nwarmup_slow = 100e-9\n")
    write_hold_table(tmp_path / "hold20.txt", lambda level: -0.0004 if level > 0 else 0.0002)
    since, error, settling = held_step.held_level(tmp_path, 1.2)
    assert error[-1] == pytest.approx(-0.0004, abs=2e-6)
    assert since[0] == pytest.approx(0.0, abs=0.2e-9) and since[-1] == pytest.approx(24e-9, abs=0.2e-9)
    # 0.5 V rising with 1 ns to 0.4996 V, inside 0.5 mV of 0.5 V once 0.4996 exp(-t) < 0.0001
    assert settling == pytest.approx(1e-9 * 8.52, rel=0.05)


def test_held_level_fails_without_its_table(tmp_path):
    (tmp_path / "hold.setup").write_text("warmup = 100e-9\n")
    with pytest.raises(held_step.MeasureError):
        held_step.held_level(tmp_path, 1.2)


def test_a_trim_code_reads_as_a_code():
    pick = {"name": "pick", "min": 1, "max": 6, "unit": "code"}
    assert tables.limit_text(pick) == "code 1 to 6"
    assert tables.figure_text(7.0, "code") == "code 7"
    assert tables.figure_text(6.0, "codes") == "6 codes"
    assert tables.limit_text({"max": 1, "unit": "codes"}) == "at most 1 code"


def write_model(folder, scale=1.0):
    folder.mkdir(parents=True)
    lines = [f"{name} = {scale * (k + 1)}" for k, (name, _, _) in enumerate(tables.MODEL_FIGURES)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_model_table_gives_each_figure_at_each_corner(tmp_path):
    model = tmp_path / "sha" / "spec" / "model"
    write_model(model / "tt")
    write_model(model / "ss_hot", scale=10)
    text = "\n".join(tables.model_section(tmp_path, ["tt", "ss_hot"]))
    assert "   * - SFDR near Nyquist (dB, model)\n     - 1\n     - 10\n" in text
    assert "   * - Difference (%)\n     - 4\n     - 40\n" in text


def test_model_table_without_a_figure_fails(tmp_path):
    folder = tmp_path / "sha" / "spec" / "model" / "tt"
    write_model(folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("sfdr_db = 1.0\n", ""))
    with pytest.raises(tables.DatasheetError, match="no figure sfdr_db"):
        tables.model_section(tmp_path, ["tt"])
    (tmp_path / "sha" / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(tables.DatasheetError):
        tables.model_section(tmp_path, ["tt"])


def test_noise_bench_code_lines_read_as_figures_and_garbled_ones_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("op_error_mv = 1.2\ncode 1: 245.1 uVrms\ncode 2: 243.4 uVrms\nworst at code 1\ncode = 1\n"
                   "contributor 1: dfc\n")
    figures, ranked = tables.read_figures(log)
    assert figures["code1_uvrms"] == 245.1 and figures["code2_uvrms"] == 243.4
    assert figures["code"] == 1 and ranked == ["dfc"]
    log.write_text("code 1: many uVrms\ncode = 1\n")
    with pytest.raises(tables.DatasheetError, match="cannot read"):
        tables.read_figures(log)


def test_trim_curve_reads_each_code_in_uv_with_the_pick_and_the_best(tmp_path):
    folder = tmp_path / "tt"
    write_trim(folder, [0.8, 0.6, 0.4, 0.2, 0.1, 0.05, 0.3, 0.5], [0.2, 0.1] + [0.3] * 6, 5, 1)
    differences, errors, pick, best = trim_curve.trim_curve(folder / "command.log")
    assert differences[5] == pytest.approx(50.0) and differences[0] == pytest.approx(800.0)
    assert errors[1] == pytest.approx(100.0) and errors[7] == pytest.approx(300.0)
    assert (pick, best) == (5, 1)


def test_trim_curve_plot_of_every_corner(tmp_path):
    run = tmp_path / "build" / "signoff"
    for index, corner in enumerate(trim_curve.corner_names(ROOT)):
        write_trim(run / "sha" / "spec" / "trim" / corner, [0.1 * (c + 1) for c in range(8)],
                   [0.05 * (8 - c) for c in range(8)], index, 7 - index)
    out = tmp_path / "trim.png"
    code = trim_curve.main([str(run), "--clone", str(ROOT), "--commit", "abc1234", "--about", "synthetic",
                            "--out", str(out)])
    assert code == 0
    with Image.open(out) as picture:
        assert picture.size == (700, 450)


def test_trim_curve_fails_without_a_corner_or_with_a_garbled_or_outside_code(tmp_path):
    run = tmp_path / "signoff"
    arguments = [str(run), "--clone", str(ROOT), "--commit", "abc1234", "--about", "synthetic",
                 "--out", str(tmp_path / "trim.png")]
    for corner in trim_curve.corner_names(ROOT)[1:]:
        write_trim(run / "sha" / "spec" / "trim" / corner, [0.1] * 8, [0.1] * 8, 3, 3)
    assert trim_curve.main(arguments) == 1
    first = run / "sha" / "spec" / "trim" / trim_curve.corner_names(ROOT)[0]
    write_trim(first, [0.1] * 8, [0.1] * 8, 9, 3)
    assert trim_curve.main(arguments) == 1
    log = first / "command.log"
    log.write_text(log.read_text().replace("code = 9", "code = 3") + "diff_code2_mv = garbled\n")
    assert trim_curve.main(arguments) == 1
    assert not (tmp_path / "trim.png").exists()
