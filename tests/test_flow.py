# ----------------------------------------------------------------------
# test_flow.py   flow figures and gate-level SPICE on small cases
# ----------------------------------------------------------------------

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROUTE_LOG = pathlib.Path("logs/sky130hd/shrydo_cal/base/5_2_route.log")


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_figures = load("flow_figures")
gates_spice = load("gates_spice")


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "flow" / script), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "flow", tmp_path / "flow")
    return tmp_path / "flow"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------
# Flow figures
# ----------------------------------------------------------------------

def test_figures_known_answer(work):
    result = run("flow_figures.py", work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = 7.2500",
        "hold_slack_slow_ns = 0.3000",
        "setup_slack_fast_ns = 14.0000",
        "hold_slack_fast_ns = 0.1200",
    ]


def test_worst_of_setup_and_recovery_either_order(work):
    # slow: setup is the worst of the max checks, fast: recovery
    found = flow_figures.figures(work)
    assert found["setup_slack_slow_ns"] == pytest.approx(7.25)
    assert found["setup_slack_fast_ns"] == pytest.approx(14.0)

    report = work / "sta_slow.rpt"
    edit(report, "recovery          12.5000", "recovery           5.5000")
    edit(report, "worst slack max 7.2500", "worst slack max 5.5000")
    assert flow_figures.figures(work)["setup_slack_slow_ns"] == pytest.approx(5.5)


def test_worst_of_hold_and_removal_either_order(work):
    # slow: removal is the worst of the min checks, fast: hold
    found = flow_figures.figures(work)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.30)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.12)

    report = work / "sta_fast.rpt"
    edit(report, "removal            0.2100", "removal            0.0500")
    edit(report, "worst slack min 0.1200", "worst slack min 0.0500")
    assert flow_figures.figures(work)["hold_slack_fast_ns"] == pytest.approx(0.05)


def test_negative_slack_keeps_its_sign(work):
    report = work / "sta_fast.rpt"
    edit(report, "hold               0.1200", "hold              -0.4000")
    edit(report, "worst slack min 0.1200", "worst slack min -0.4000")
    assert flow_figures.figures(work)["hold_slack_fast_ns"] == pytest.approx(-0.4)


def test_last_violation_count_is_taken(work):
    edit(work / ROUTE_LOG, "Number of violations = 3.", "Number of violations = 0.")
    assert flow_figures.figures(work)["route_violations"] == 0


def test_drc_report_adds_to_a_clean_log(work):
    edit(work / ROUTE_LOG, "Number of violations = 3.", "Number of violations = 0.")
    drc = work / "reports/sky130hd/shrydo_cal/base/5_route_drc.rpt"
    drc.parent.mkdir(parents=True)
    drc.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert flow_figures.figures(work)["route_violations"] == 2


def test_swapped_corner_reports_fail(work):
    slow = work / "sta_slow.rpt"
    fast = work / "sta_fast.rpt"
    slow_text, fast_text = slow.read_text(), fast.read_text()
    slow.write_text(fast_text)
    fast.write_text(slow_text)
    result = run("flow_figures.py", work)
    assert result.returncode != 0
    assert "slow corner" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("remove", ["sta_slow.rpt", "sta_fast.rpt", str(ROUTE_LOG)])
def test_missing_file_fails(work, remove):
    (work / remove).unlink()
    result = run("flow_figures.py", work)
    assert result.returncode != 0
    assert "flow_figures:" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("old, new", [
    ("worst_slack max recovery          12.5000 ns\n", ""),
    ("worst_slack min removal            0.3000 ns\n", ""),
    ("worst_slack max setup              7.2500 ns", "worst_slack max setup              7.25e ns"),
    ("worst_slack max setup              7.2500 ns", "worst_slack max setup                 nan ns"),
    ("worst slack max 7.2500\n", ""),
    ("worst slack min 0.3000", "worst slack min 0.0100"),
])
def test_garbled_report_fails(work, old, new):
    edit(work / "sta_slow.rpt", old, new)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(work)


def test_unfinished_routing_fails(work):
    edit(work / ROUTE_LOG, "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow_figures.FigureError, match="did not complete"):
        flow_figures.figures(work)


def test_route_log_without_count_fails(work):
    log = work / ROUTE_LOG
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if "Number of violations" not in line))
    with pytest.raises(flow_figures.FigureError, match="no violation count"):
        flow_figures.figures(work)


# ----------------------------------------------------------------------
# Gate-level SPICE
# ----------------------------------------------------------------------

def convert(tmp_path, netlist=CASES / "gates_tiny.v", library=CASES / "gates_lib.spice"):
    output = tmp_path / "gates.spice"
    result = run("gates_spice.py", netlist, library, output)
    return result, output


def cell_lines(output):
    return [line for line in output.read_text().splitlines() if line.startswith("X")]


def test_gates_known_answer(tmp_path):
    result, output = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("* shrydo_cal_gates: generated by flow/gates_spice.py from the flow's netlist")
    assert f".include {(CASES / 'gates_lib.spice').resolve()}\n" in text
    assert ".subckt shrydo_cal_gates VIN VSS CLK REFCLK RST T4 T3 T2 T1 T0 SOFT READY\n" in text
    assert text.rstrip().endswith(".ends shrydo_cal_gates")
    assert cell_lines(output) == [
        "Xtie VSS VSS VIN VIN nc_tie_HI tie_lo sky130_fd_sc_hd__conb_1",
        "Xreset_pipe_0___DFF_PP1 CLK tie_lo n001 VSS VSS VIN VIN reset_pipe_0 sky130_fd_sc_hd__dfrtp_1",
        "X002 RST VSS VSS VIN VIN n001 sky130_fd_sc_hd__inv_1",
        "X003 reset_pipe_0 VSS VSS VIN VIN READY sky130_fd_sc_hd__inv_1",
        "X004 REFCLK VIN n001 VSS VSS VIN VIN T4 sky130_fd_sc_hd__dfrtp_1",
    ]


def test_fill_and_tap_are_left_out_only_without_devices(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text((CASES / "gates_lib.spice").read_text()
                       + "\n.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR\n.ends\n")
    result, output = convert(tmp_path, library=library)
    assert result.returncode == 0, result.stderr
    assert len(cell_lines(output)) == 5
    assert "2 without devices left out" in result.stdout

    library.write_text((CASES / "gates_lib.spice").read_text()
                       + "\n.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR\n"
                       + "X0 VGND VPWR VNB VPB fake_decap w=1 l=1\n.ends\n")
    result, output = convert(tmp_path, library=library)
    assert result.returncode == 0, result.stderr
    assert "XFILLER_0_1 VSS VSS VIN VIN sky130_fd_sc_hd__fill_1" in cell_lines(output)


def test_missing_logic_cell_fails(tmp_path):
    netlist = tmp_path / "missing.v"
    netlist.write_text((CASES / "gates_tiny.v").read_text()
                       .replace("sky130_fd_sc_hd__inv_1 _003_", "nokit__inv_1 _003_"))
    result, output = convert(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "nokit__inv_1" in result.stderr
    assert not output.exists()


def test_logic_cell_without_devices_fails(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text((CASES / "gates_lib.spice").read_text()
                       .replace("X0 Y A VGND VNB fake_nfet w=650000u l=150000u\n"
                                "X1 Y A VPWR VPB fake_pfet w=1e+06u l=150000u\n", ""))
    result, _ = convert(tmp_path, library=library)
    assert result.returncode != 0
    assert "has no devices" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    (".RESET_B(_001_),\n    .CLK(refclk)", ".RESETN(_001_),\n    .CLK(refclk)", "RESETN"),
    (".D(1'b1)", ".D(1'bx)", "1'bx"),
    ("output [4:0] trim;", "output [3:0] trim;", "ports"),
    ("endmodule", "", "endmodule"),
    ("(.A(rst),", "(.A(rst) ", "expected"),
    ("assign ready = net7;", "assign ready = 1'b0;", "assign joins"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    netlist = tmp_path / "garbled.v"
    text = (CASES / "gates_tiny.v").read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    result, output = convert(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_inputs_fail(tmp_path):
    result, _ = convert(tmp_path, netlist=tmp_path / "none.v")
    assert result.returncode != 0
    result, _ = convert(tmp_path, library=tmp_path / "none.spice")
    assert result.returncode != 0


def test_names_stay_unique_without_case():
    names = gates_spice.Names(["VIN"])
    assert names("vin") == "vin_2"
    assert names("a[0]") == "a_0"
    assert names("a_0") == "a_0_2"
    assert names("A_0") == "A_0_3"
    assert names("000") == "n000"
    assert names("a[0]") == "a_0"
