# ==========================================================================
# test_mismatch.py  mismatch budget bench and its document
# ==========================================================================

import math
import shutil

import pytest

from sulvo.studies import mismatch, mismatch_doc
from sulvo.studies.mismatch import (BudgetError, Device, Group, coefficient, global_parameters, groups_of,
                                    kept_point, parse_devices, sensitivities, shares, shifted_model,
                                    shifted_netlist, subckt_assignments, threshold_sigma, total, write_table)
from sulvo.studies.mismatch_doc import DocumentError, agrees, budget_corners, mc_values, worst

from conftest import CASES, ROOT

BLOCK   = CASES / "mismatch_block.spice"
KIT     = CASES / "mismatch_kit"
STANDIN = CASES / "mismatch_standin"
POINTS  = CASES / "mismatch_points.sp"
VALUES  = CASES / "mismatch_values.csv"
CORNERS = ("ss_m40", "ss_27", "ss_125", "tt_m40", "tt_27", "tt_125", "ff_m40", "ff_27", "ff_125")


def kit_texts():
    return (KIT / "models_fet.spice").read_text(), global_parameters((KIT / "models_global.spice").read_text())


def device(model="sky130_fd_pr__pfet_01v8_lvt", w=4.0, l=0.5, mult=1.0):
    return Device("X1", "pref", "vbp", "VDD", "VDD", model, w, l, mult)


# --------------------------------------------------------------------------
# groups
# --------------------------------------------------------------------------
def test_groups_fold_stages_and_leave_dummies_out():
    groups = {group.slug: group for group in groups_of(parse_devices(BLOCK.read_text()))}
    assert sorted(groups) == ["nfet_01v8_w_1_l_1_g_vbn_ds_vss_xbias_spare", "pref_units", "stage_nsource"]
    assert [device.name for device in groups["stage_nsource"].devices] == ["X3", "X4"]
    assert groups["stage_nsource"].pattern == "nfet_01v8 w=2 l=0.5 g=vbn ds=VSS,xring_xs#_ns"
    assert groups["pref_units"].name == "PMOS reference units"
    assert "X5" not in [device.name for group in groups.values() for device in group.devices]


def test_unknown_pattern_is_grouped_under_its_pattern():
    groups = groups_of(parse_devices(BLOCK.read_text()))
    spare = [group for group in groups if "xbias_spare" in group.pattern]
    assert len(spare) == 1
    assert spare[0].name == "nfet_01v8 w=1 l=1 g=vbn ds=VSS,xbias_spare"
    assert [device.name for device in spare[0].devices] == ["X6"]


def test_ring_closing_net_folds_with_the_stages():
    text = "\n".join([".subckt adc_clock VDD VSS VSUB VCTRL OUT",
                      "X1 xring_n1 osc xring_xs1_ns VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15",
                      "X2 xring_n5 xring_n4 xring_xs5_ns VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15",
                      "X3 osc xring_n12 xring_nsx VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15",
                      ".ends"])
    groups = groups_of(parse_devices(text))
    assert [(group.slug, group.count) for group in groups] == [("stage_ninv", 3)]


def test_one_size_more_keeps_a_named_pattern_apart():
    text = "\n".join([".subckt adc_clock VDD VSS VSUB VCTRL OUT",
                      "X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
                      "X2 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5",
                      ".ends"])
    slugs = [group.slug for group in groups_of(parse_devices(text))]
    assert len(set(slugs)) == 2


@pytest.mark.parametrize("line, message", [
    ("X1 pref vbp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5", "has 3 terminals"),
    ("X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4", "has no l"),
    ("X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2", "m=2"),
    ("X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=four l=0.5", "not a number"),
])
def test_garbled_device_lines_fail(line, message):
    with pytest.raises(BudgetError, match=message):
        parse_devices(f".subckt adc_clock VDD VSS VSUB VCTRL OUT\n{line}\n.ends\n")


def test_netlist_without_the_block_fails():
    with pytest.raises(BudgetError, match="0 subcircuits adc_clock"):
        parse_devices(".subckt ring_core a b\nX1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_shifted_netlist_puts_each_grouped_device_on_a_shifted_copy():
    groups = groups_of(parse_devices(BLOCK.read_text()))
    text = shifted_netlist(BLOCK.read_text(), groups)
    assert "X1 pref vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt_mm mm_shift={mm_pref_units} w=4 l=0.5" in text
    assert "X4 xring_xs2_ns vbn VSS VSS sky130_fd_pr__nfet_01v8_mm mm_shift={mm_stage_nsource} w=2 l=0.5" in text
    assert "X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5" in text
    assert text.count("_mm mm_shift=") == 5


def test_shifted_model_adds_the_shift_to_delvto():
    models, _ = kit_texts()
    text = shifted_model(models, "sky130_fd_pr__nfet_01v8")
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_pr__nfet_01v8_mm d g s b mult=1 mm_shift=0"
    assert lines[-1] == ".ends sky130_fd_pr__nfet_01v8_mm"
    assert "+ delvto = {(swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999))+mm_shift}" in lines


def test_model_with_two_delvto_lines_is_refused():
    models, _ = kit_texts()
    models = models.replace("* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8", "+ delvto = {0}")
    with pytest.raises(BudgetError, match="sets delvto 2 times"):
        shifted_model(models, "sky130_fd_pr__nfet_01v8")


# --------------------------------------------------------------------------
# kit coefficients
# --------------------------------------------------------------------------
def test_coefficient_is_read_from_the_kit_lines():
    _, parameters = kit_texts()
    assert coefficient(parameters, "sky130_fd_pr__pfet_01v8_lvt") == 1.089e-02
    assert coefficient(parameters, "sky130_fd_pr__nfet_01v8") == 3.356e-03


def test_pmos_sigma_is_the_coefficient_over_the_root_of_the_area():
    models, parameters = kit_texts()
    model = "sky130_fd_pr__pfet_01v8_lvt"
    sigma = threshold_sigma(device(model, 4, 0.5), subckt_assignments(models, model), parameters)
    assert sigma == pytest.approx(1.089e-02 / math.sqrt(2), rel=1e-9)


def test_nmos_sigma_carries_the_geometry_factor_of_the_kit():
    models, parameters = kit_texts()
    model = "sky130_fd_pr__nfet_01v8"
    sigma = threshold_sigma(device(model, 2, 0.5), subckt_assignments(models, model), parameters)
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 1 + 0.999)
    assert sigma == pytest.approx(3.356e-03 / 1 * factor, rel=1e-9)
    assert factor == pytest.approx(1.285, abs=1e-3)


def test_mult_and_mismatch_factor_scale_the_sigma():
    models, parameters = kit_texts()
    model = "sky130_fd_pr__pfet_01v8_lvt"
    assignments = subckt_assignments(models, model)
    one = threshold_sigma(device(model), assignments, parameters)
    assert threshold_sigma(device(model, mult=4), assignments, parameters) == pytest.approx(one / 2)
    assert threshold_sigma(device(model), assignments, parameters, mismatch_factor=2) == pytest.approx(2 * one)


def test_model_without_coefficient_is_refused():
    models, parameters = kit_texts()
    model = "sky130_fd_pr__pfet_01v8_hvt"
    with pytest.raises(BudgetError, match="no sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"):
        threshold_sigma(device(model), subckt_assignments(models, model), parameters)


def test_model_whose_delvto_ignores_the_coefficient_is_refused():
    models, parameters = kit_texts()
    models = models.replace("+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor", "+0*mismatch_factor")
    model = "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(BudgetError, match="does not use"):
        threshold_sigma(device(model), subckt_assignments(models, model), parameters)


def test_model_missing_from_the_kit_is_refused():
    models, _ = kit_texts()
    with pytest.raises(BudgetError, match="0 subcircuits sky130_fd_pr__nfet_01v8_lvt"):
        subckt_assignments(models, "sky130_fd_pr__nfet_01v8_lvt")


# --------------------------------------------------------------------------
# budget arithmetic
# --------------------------------------------------------------------------
def worked_groups():
    """Two PMOS reference units at -4 /V and 26 stage sources at -2.6 /V, both 7.7 mV."""
    reference = Group("pref_units", "PMOS reference units", "p", "vbp", ("VDD", "pref"), [device()] * 2, -4.0, 7.7e-3)
    stages = Group("stage_psource", "stage PMOS sources", "s", "vbp", ("VDD", "xring_xs#_ps"), [device()] * 26,
                   -2.6, 7.7e-3)
    return [reference, stages]


def test_contribution_of_a_worked_case():
    reference, stages = worked_groups()
    # 4 * 7.7 mV / sqrt(2) = 21.78e-3 and 2.6 * 7.7 mV / sqrt(26) = 3.926e-3
    assert reference.contribution == pytest.approx(0.021779, rel=1e-4)
    assert stages.contribution == pytest.approx(0.0039262, rel=1e-4)
    assert total([reference, stages]) == pytest.approx(0.022130, rel=1e-4)
    share = shares([reference, stages])
    assert share["pref_units"] == pytest.approx(0.96853, rel=1e-4)
    assert share["pref_units"] + share["stage_psource"] == pytest.approx(1)


def test_sensitivity_is_the_central_difference_of_ln_f():
    group = Group("mop", "mop", "p", "vbp", ("VDD", "xbias_p2"), [device()] * 2)
    frequencies = {mismatch.NOMINAL: 200e6, "mm_mop_up": 201e6, "mm_mop_down": 199e6}
    sensitivities([group], frequencies, 0.005)
    assert group.sensitivity == pytest.approx(math.log(201 / 199) / 0.01)


def test_stopped_ring_fails():
    group = Group("mop", "mop", "p", "vbp", ("VDD", "xbias_p2"), [device()] * 2)
    with pytest.raises(BudgetError, match="stops"):
        sensitivities([group], {mismatch.NOMINAL: 200e6, "mm_mop_up": 0.0, "mm_mop_down": 199e6}, 0.005)


def test_zero_budget_fails():
    group = Group("mop", "mop", "p", "vbp", ("VDD", "xbias_p2"), [device()] * 2, 0.0, 7.7e-3)
    with pytest.raises(BudgetError, match="zero"):
        shares([group])


# --------------------------------------------------------------------------
# kept point
# --------------------------------------------------------------------------
def test_kept_point_of_a_corner():
    assert kept_point(POINTS.read_text(), CORNERS, "tt_27") == 1.0
    assert kept_point(POINTS.read_text(), CORNERS, "ss_m40") == 1.2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("1.05    1.05    1.05", "1.05"), "7 values for 9 corners"),
    (lambda text: text.replace(" 1       ", " one     "), "not a number"),
    (lambda text: text.replace("* --- points table ends ---\n", ""), "one points table"),
])
def test_garbled_points_table_fails(edit, message):
    with pytest.raises(BudgetError, match=message):
        kept_point(edit(POINTS.read_text()), CORNERS, "tt_27")


def test_unknown_corner_has_no_point():
    with pytest.raises(BudgetError, match="no kept point for corner tt_30"):
        kept_point(POINTS.read_text(), CORNERS, "tt_30")


# --------------------------------------------------------------------------
# bench in ngspice on the stand-in block
# --------------------------------------------------------------------------
def bench_arguments(folder, netlist=BLOCK):
    """Options of a run on the stand-in block, with a header that includes the stand-in models."""
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt_27", ".param MC_MM_SWITCH=0", ".param mismatch_factor=1",
                                  f".include {STANDIN / 'models_global.spice'}",
                                  f".include {STANDIN / 'models_fet.spice'}", ".temp 27", ""]))
    return ["--dir", str(folder), "--netlist", str(netlist), "--header", str(header), "--corner", "tt_27",
            "--vdd", "1.8", "--deck", str(POINTS)]


def test_bench_reads_the_sensitivities_of_the_stand_in(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    assert mismatch.main(bench_arguments(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    assert figures["f_nominal_mhz"] == pytest.approx(200, rel=1e-4)
    # a delvto of dv on both PMOS raises v(pref) by 2 dv, so ln f by 4 dv
    assert figures["pref_units_sensitivity_per_v"] == pytest.approx(4.0, rel=1e-3)
    assert figures["stage_nsource_sensitivity_per_v"] == pytest.approx(-0.5, rel=1e-2)
    assert figures["nfet_01v8_w_1_l_1_g_vbn_ds_vss_xbias_spare_sensitivity_per_v"] == pytest.approx(0, abs=1e-3)
    sigma = 1.089e-02 / math.sqrt(2)
    assert figures["pref_units_contribution_pct"] == pytest.approx(100 * 4.0 * sigma / math.sqrt(2), rel=1e-3)
    assert figures["sigma_mean"] == pytest.approx(math.sqrt(sum(figures[f"{slug}_contribution_pct"] ** 2 for slug in
                                                                 ("pref_units", "stage_nsource")) ) / 100, rel=1e-4)
    assert (tmp_path / "budget" / "budget.csv").is_file()


def test_bench_without_netlist_fails_with_one_line(tmp_path, capsys):
    assert mismatch.main(bench_arguments(tmp_path, tmp_path / "adc_clock.spice")) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such file" in error


def test_bench_without_its_settings_is_a_usage_error(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert mismatch.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_with_a_wild_shift_is_a_usage_error(tmp_path, capsys):
    assert mismatch.main(bench_arguments(tmp_path) + ["--shift", "0"]) == 2
    assert "--shift" in capsys.readouterr().err


def test_header_without_the_mos_models_fails(tmp_path, capsys):
    arguments = bench_arguments(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line for line in header.read_text().splitlines() if "models_fet" not in line))
    assert mismatch.main(arguments) == 1
    assert "includes models_fet.spice 0 times" in capsys.readouterr().err


# --------------------------------------------------------------------------
# worst corner and agreement
# --------------------------------------------------------------------------
def test_worst_corner_in_both_orders():
    assert worst({"tt_27": (0.020, 40), "ff_m40": (0.026, 40)}) == "ff_m40"
    assert worst({"ff_m40": (0.026, 40), "tt_27": (0.020, 40)}) == "ff_m40"
    assert worst({"ss_125": (0.014, 40), "tt_27": (0.020, 40)}) == "tt_27"
    assert worst({"tt_27": (0.020, 40), "ss_125": (0.014, 40)}) == "tt_27"


def test_budget_corners_are_not_repeated():
    assert budget_corners({"tt_27": (0.020, 40), "ff_m40": (0.026, 40)}) == ["tt_27", "ff_m40"]
    assert budget_corners({"tt_27": (0.030, 40), "ff_m40": (0.026, 40)}) == ["tt_27"]


@pytest.mark.parametrize("budget, expected", [
    (1.249, True), (1.251, False), (0.751, True), (0.749, False), (1.0, True)])
def test_agreement_within_25_percent(budget, expected):
    assert agrees(budget * 0.02, 0.02) is expected


# --------------------------------------------------------------------------
# mc values
# --------------------------------------------------------------------------
def test_mc_values_of_every_corner():
    values = mc_values(VALUES, CORNERS)
    assert values["tt_27"] == (0.0201, 40)
    assert worst(values) == "ff_m40"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row,where", "row,place"), "garbled: the first line"),
    (lambda text: text.replace("0.0201,", "0.02o1,"), "garbled: line"),
    (lambda text: text.replace("mismatch,\"ff_27, sigma/mean of 40 samples\",0.0219,,layout\n", ""),
     "no mismatch at ff_27"),
    (lambda text: text.replace("0.0201,,layout", "0.0201,,layout,extra"), "6 fields"),
    (lambda text: text + "mismatch,\"tt_27, sigma/mean of 40 samples\",0.0202,,layout\n", "repeats"),
    (lambda text: text.replace("0.0201,", "nan,"), "is nan"),
])
def test_garbled_mc_values_fail(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit(VALUES.read_text()))
    with pytest.raises(DocumentError, match=message):
        mc_values(path, CORNERS)


def mc_run(tmp_path, text=None):
    folder = tmp_path / "mc"
    (folder / "spec").mkdir(parents=True)
    if text is not None:
        (folder / "spec" / "values.csv").write_text(text)
    return folder


def test_corners_command_prints_tt_27_and_the_worst(tmp_path, capsys):
    folder = mc_run(tmp_path, VALUES.read_text())
    assert mismatch_doc.main(["corners", "--mc", str(folder)]) == 0
    assert capsys.readouterr().out == "tt_27,ff_m40\n"


def test_missing_mc_values_fail_with_one_line(tmp_path, capsys):
    assert mismatch_doc.main(["corners", "--mc", str(mc_run(tmp_path))]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such file" in error


def test_garbled_mc_values_fail_with_one_line(tmp_path, capsys):
    folder = mc_run(tmp_path, "garbage\n")
    assert mismatch_doc.main(["corners", "--mc", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "garbled" in error


def test_document_command_without_its_run_is_a_usage_error(capsys):
    assert mismatch_doc.main(["write", "--mc", "x"]) == 2
    assert capsys.readouterr().err.count("\n") == 1


# --------------------------------------------------------------------------
# document
# --------------------------------------------------------------------------
def budget_run(tmp_path, scale=1.0):
    """Budget tables at tt_27 and ff_m40 whose totals are scale times the mc figures."""
    folder = tmp_path / "budget"
    for corner, measured in (("tt_27", 0.0201), ("ff_m40", 0.0260)):
        groups = worked_groups()
        factor = scale * measured / total(groups)
        for group in groups:
            group.sensitivity *= factor
        work = folder / "spec" / "budget" / corner / "budget"
        work.mkdir(parents=True)
        write_table(work / "budget.csv", groups)
    return folder


def write_document(tmp_path, scale):
    out = tmp_path / "mismatch.md"
    code = mismatch_doc.main(["write", "--mc", str(mc_run(tmp_path, VALUES.read_text())),
                              "--budget", str(budget_run(tmp_path, scale)), "--command", "make mismatch-budget",
                              "--commit", "abc1234", "--out", str(out)])
    return code, out


def test_document_holds_both_corners(tmp_path):
    code, out = write_document(tmp_path, 1.1)
    assert code == 0
    text = out.read_text()
    assert text.startswith("<!-- This file is generated by sulvo.studies.mismatch_doc")
    assert "## 2. Budget at tt_27" in text and "## 3. Budget at ff_m40" in text
    assert "`make mismatch-budget` at commit abc1234" in text
    assert "| PMOS reference units " in text
    assert "| Budget over mc " in text and "1.100 |" in text


@pytest.mark.parametrize("scale, code", [(1.24, 0), (1.26, 1), (0.76, 0), (0.74, 1)])
def test_document_refuses_a_budget_far_from_mc(tmp_path, capsys, scale, code):
    result, out = write_document(tmp_path, scale)
    assert result == code
    assert out.is_file() is (code == 0)
    if code:
        assert capsys.readouterr().err.count("\n") == 1


def test_document_without_a_budget_table_fails(tmp_path, capsys):
    folder = budget_run(tmp_path)
    (folder / "spec" / "budget" / "ff_m40" / "budget" / "budget.csv").unlink()
    code = mismatch_doc.main(["write", "--mc", str(mc_run(tmp_path, VALUES.read_text())), "--budget", str(folder),
                              "--command", "make", "--commit", "abc1234", "--out", str(tmp_path / "out.md")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


# --------------------------------------------------------------------------
# configuration
# --------------------------------------------------------------------------
def test_budget_bench_is_in_the_full_configuration_only():
    assert 'command = "python3 -m sulvo.studies.mismatch"' in (ROOT / "signoff/adc_clock_sky130.toml").read_text()
    assert "sulvo.studies.mismatch" not in (ROOT / "signoff/adc_clock_sky130_ci.toml").read_text()

