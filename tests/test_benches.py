# ----------------------------------------------------------------------
# test_benches.py   bench measurements against known waveforms
# ----------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_bench(bench, fake, tmp_path, **params):
    """Run a bench deck with its cells swapped for behavioural stand-ins."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    lines = [deck[0], ".param vdd=1.8"]
    swapped = False
    for line in deck[1:]:
        if line.startswith(".include ../cells/"):
            if not swapped:
                for name in ([fake] if isinstance(fake, str) else fake):
                    lines.append(f".include {CASES / name}")
                if params:
                    lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
                swapped = True
            continue
        lines.append(line)
    assert swapped, f"{bench}.sp includes no cell"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


# ----------------------------------------------------------------------
# top
# ----------------------------------------------------------------------

def test_top_known_answers(tmp_path):
    figures, log = run_bench("top", "fake_shrydo.spice", tmp_path)
    vin = 1.8 - 0.5e-3
    assert figures["vout_ratio"] == pytest.approx(3.42 / vin, rel=1e-4)
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.1)
    pout = (3.42**2 + 0.01**2 / 2) / (1.85 * 1.8 / 200e-6)
    assert figures["efficiency_analog_pct"] == pytest.approx(100 * pout / (vin * 0.5e-3), abs=0.05)
    assert figures["ready_us"] == pytest.approx(26.0 - 0.5005, abs=0.003)
    settle = 0.5 + (0.9 * 3.42 - 1.5) / (3.42 - 1.5) * 5.0 - 0.5005
    assert figures["settle_us"] == pytest.approx(settle, abs=0.003)
    assert figures["fwd_bias_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["vhigh_short_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["below_vss_v"] == pytest.approx(0.20, abs=1e-3)


def test_top_worst_below_vss_either_order(tmp_path):
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_under_bot=0.30, fake_under_gtn=0.10)
    assert figures["below_vss_v"] == pytest.approx(0.30, abs=1e-3)
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_under_bot=0.10, fake_under_la=0.35)
    assert figures["below_vss_v"] == pytest.approx(0.35, abs=1e-3)


def test_reenable_known_answers(tmp_path):
    figures, log = run_bench("reenable", "fake_shrydo.spice", tmp_path)
    assert figures["reenable_ready_us"] == pytest.approx(26.0 - 2.0005, abs=0.003)
    assert figures["reenable_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["fwd_bias_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["below_vss_v"] == pytest.approx(0.20, abs=1e-3)


def test_reenable_fast_clock(tmp_path):
    figures, log = run_bench("reenable", "fake_shrydo.spice", tmp_path, fake_fclk="10.3meg")
    assert figures["reenable_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_reenable_without_ready_gives_no_figures(tmp_path):
    figures, log = run_bench("reenable", "fake_shrydo.spice", tmp_path, fake_ready="40u")
    assert "reenable_ready_us" not in figures
    assert "reenable_error_pct" not in figures


def test_top_worst_junction_either_order(tmp_path):
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_fw_top=0.20, fake_fw_bot=0.35)
    assert figures["fwd_bias_v"] == pytest.approx(0.35, abs=1e-3)


def test_top_judges_the_top_plate_against_its_own_well(tmp_path):
    # at 24 us TOP is 0.3 V above VHIGH but 0.2 V below MTP's well
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_fw_top=0.10, fake_fw_bot=0.05,
                           fake_fw_latch=0.05, fake_fw_compare=0.05, fake_short=0.05)
    assert figures["fwd_bias_v"] == pytest.approx(0.10, abs=1e-3)


def test_top_core_without_its_well_gives_no_junction_figure(tmp_path):
    figures, log = run_bench("top", ("fake_shrydo_nowell.spice", "fake_shrydo.spice"), tmp_path)
    assert "fwd_bias_v" not in figures
    assert "below_vss_v" in figures


def test_top_worst_junction_in_booster_or_selector(tmp_path):
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_fw_latch=0.33)
    assert figures["fwd_bias_v"] == pytest.approx(0.33, abs=1e-3)
    figures, _ = run_bench("top", "fake_shrydo.spice", tmp_path, fake_fw_compare=0.37)
    assert figures["fwd_bias_v"] == pytest.approx(0.37, abs=1e-3)


def test_top_without_ready_gives_no_figures(tmp_path):
    figures, log = run_bench("top", "fake_shrydo.spice", tmp_path, fake_ready="40u", fake_ready2="80u")
    assert "vout_ratio" not in figures
    assert "ready_us" not in figures
    assert "tready" in log and "failed" in log.lower()


# ----------------------------------------------------------------------
# noload
# ----------------------------------------------------------------------

def test_noload_known_current(tmp_path):
    figures, _ = run_bench("noload", "fake_shrydo.spice", tmp_path, fake_iin="0.125m")
    assert figures["iin_analog_ua"] == pytest.approx(125.0, abs=0.01)


# ----------------------------------------------------------------------
# powerup
# ----------------------------------------------------------------------

def test_powerup_ready_last(tmp_path):
    figures, _ = run_bench("powerup", "fake_shrydo.spice", tmp_path)
    assert figures["start_us"] == pytest.approx(26.0, abs=0.003)
    assert figures["cal_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["fwd_bias_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["vhigh_short_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["below_vss_v"] == pytest.approx(0.20, abs=1e-3)
    # the fake clock runs at 9.8 MHz to the end of the run
    assert figures["late_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_powerup_worst_junction_in_selector(tmp_path):
    figures, _ = run_bench("powerup", "fake_shrydo.spice", tmp_path, fake_fw_compare=0.36, fake_fw_top=0.1)
    assert figures["fwd_bias_v"] == pytest.approx(0.36, abs=1e-3)


def test_powerup_vout_last(tmp_path):
    figures, _ = run_bench("powerup", "fake_shrydo.spice", tmp_path,
                           fake_ready="10u", fake_ramp="13u", fake_fclk="10.3meg")
    settle = 0.5 + (0.9 * 3.42 - 1.5) / (3.42 - 1.5) * 12.5
    assert figures["start_us"] == pytest.approx(settle, abs=0.003)
    assert figures["cal_error_pct"] == pytest.approx(3.0, abs=0.01)


# ----------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------

def test_clock_fast_then_slow(tmp_path):
    figures, _ = run_bench("clock", "fake_clock.spice", tmp_path)
    assert figures["uncal_error_pct"] == pytest.approx(8.0, abs=0.01)
    assert figures["cal_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["code"] == 13


def test_clock_slow_then_fast(tmp_path):
    figures, _ = run_bench("clock", "fake_clock.spice", tmp_path, fake_f1="9.2meg", fake_f2="10.45meg")
    assert figures["uncal_error_pct"] == pytest.approx(8.0, abs=0.01)
    assert figures["cal_error_pct"] == pytest.approx(4.5, abs=0.01)


def test_clock_without_ready_gives_no_figure(tmp_path):
    figures, log = run_bench("clock", "fake_clock.spice", tmp_path, fake_ready="40u")
    assert "cal_error_pct" not in figures
    assert "uncal_error_pct" not in figures or figures["uncal_error_pct"] == pytest.approx(8.0, abs=0.01)


# ----------------------------------------------------------------------
# clockdrift
# ----------------------------------------------------------------------

def test_clockdrift_after_move(tmp_path):
    figures, _ = run_bench("clockdrift", "fake_clock.spice", tmp_path, fake_f2="10.3meg")
    assert figures["cal_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(1.5, abs=0.003)


def test_clockdrift_late_ready(tmp_path):
    figures, _ = run_bench("clockdrift", "fake_clock.spice", tmp_path, fake_ready="30u", fake_f2="9.6meg")
    assert figures["cal_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(-2.5, abs=0.003)


# ----------------------------------------------------------------------
# start
# ----------------------------------------------------------------------

def test_start_known_answers(tmp_path):
    figures, _ = run_bench("start", "fake_start.spice", tmp_path)
    assert figures["cmp_up_mv"] == pytest.approx(20.0, abs=1.0)
    assert figures["cmp_down_mv"] == pytest.approx(-12.0, abs=1.0)
    assert figures["cmp_worst_mv"] == pytest.approx(20.0, abs=1.0)
    assert figures["vhigh_short_v"] == pytest.approx(0.07, abs=1e-3)
    assert figures["por_release_v"] == pytest.approx(1.3, abs=2e-3)


def test_start_worst_switching_point_either_side(tmp_path):
    figures, _ = run_bench("start", "fake_start.spice", tmp_path, fake_up=0.010, fake_down=-0.030)
    assert figures["cmp_worst_mv"] == pytest.approx(30.0, abs=1.0)
    figures, _ = run_bench("start", "fake_start.spice", tmp_path, fake_up=0.035, fake_down=0.005)
    assert figures["cmp_worst_mv"] == pytest.approx(35.0, abs=1.0)


def test_start_without_events_gives_no_figures(tmp_path):
    figures, log = run_bench("start", "fake_start.spice", tmp_path, fake_up=0.6, fake_por=2.5)
    assert "cmp_up_mv" not in figures
    assert "cmp_worst_mv" not in figures
    assert "por_release_v" not in figures
    assert "failed" in log.lower()


# ----------------------------------------------------------------------
# phase
# ----------------------------------------------------------------------

def test_phase_known_gaps(tmp_path):
    figures, _ = run_bench("phase", "fake_phase.spice", tmp_path)
    assert figures["gap_on_ns"] == pytest.approx(5.0, abs=0.2)
    assert figures["gap_off_ns"] == pytest.approx(7.0, abs=0.2)
    assert figures["gap_ns"] == pytest.approx(5.0, abs=0.2)
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=0.05)


def test_phase_smaller_gap_either_side(tmp_path):
    figures, _ = run_bench("phase", "fake_phase.spice", tmp_path, fake_on="8n", fake_off="3n")
    assert figures["gap_ns"] == pytest.approx(3.0, abs=0.2)


def test_phase_overlap_counted(tmp_path):
    # GBP falls 2 ns before GBN in each of the nine cycles in the window
    figures, _ = run_bench("phase", "fake_phase.spice", tmp_path, fake_lead="2n")
    assert figures["overlap_ns"] == pytest.approx(18.0, abs=1.0)


def test_phase_without_switching_gives_no_gap(tmp_path):
    figures, log = run_bench("phase", "fake_phase.spice", tmp_path, fake_stuck=1)
    assert "gap_ns" not in figures
    assert "failed" in log.lower()

# core_rout
# ----------------------------------------------------------------------

def test_core_rout_known_resistance(tmp_path):
    figures, _ = run_bench("core_rout", "fake_core.spice", tmp_path)
    assert figures["rout_ohm"] == pytest.approx(500.0, rel=0.01)


def test_core_rout_follows_the_resistance(tmp_path):
    figures, _ = run_bench("core_rout", "fake_core.spice", tmp_path, fake_rout=750)
    assert figures["rout_ohm"] == pytest.approx(750.0, rel=0.01)


def test_core_rout_without_gate_drive_gives_no_figure(tmp_path):
    figures, log = run_bench("core_rout", "fake_core.spice", tmp_path, fake_gate_load=1)
    assert "rout_ohm" not in figures
    assert "GBN edges not found" in log


# boost_drive
# ----------------------------------------------------------------------

def test_boost_known_levels(tmp_path):
    figures, _ = run_bench("boost_drive", "fake_boost.spice", tmp_path)
    assert figures["gtn_ratio"] == pytest.approx(1.9, abs=1e-3)
    assert figures["gtn_low_v"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["gtp_swing_ratio"] == pytest.approx(0.97, abs=1e-3)


def test_boost_other_levels(tmp_path):
    figures, _ = run_bench("boost_drive", "fake_boost.spice", tmp_path,
                           fake_gain=0.75, fake_low=0.03, fake_swing=0.9)
    assert figures["gtn_ratio"] == pytest.approx(1.75, abs=1e-3)
    assert figures["gtn_low_v"] == pytest.approx(0.03, abs=1e-3)
    assert figures["gtp_swing_ratio"] == pytest.approx(0.9, abs=1e-3)


def test_boost_without_phase_one_gives_no_figures(tmp_path):
    figures, log = run_bench("boost_drive", "fake_boost.spice", tmp_path, fake_load=100)
    assert "gtn_ratio" not in figures
    assert "gtp_swing_ratio" not in figures
    assert "failed" in log.lower()


# trim
# ----------------------------------------------------------------------

def test_trim_both_ends(tmp_path):
    figures, _ = run_bench("trim", "fake_vco.spice", tmp_path, fake_f0="7meg", fake_df="0.2meg")
    assert figures["f_code0_mhz"] == pytest.approx(7.0, abs=0.01)
    assert figures["f_code31_mhz"] == pytest.approx(13.2, abs=0.01)


def test_trim_clock_stopped_before_code_step(tmp_path):
    figures, log = run_bench("trim", "fake_vco.spice", tmp_path, fake_stop="3u")
    assert "f_code0_mhz" not in figures
    assert "f_code31_mhz" not in figures
    assert "not found" in log


def test_trim_clock_stopped_after_code_step(tmp_path):
    figures, _ = run_bench("trim", "fake_vco.spice", tmp_path, fake_stop="5u")
    assert figures["f_code0_mhz"] == pytest.approx(7.0, abs=0.01)
    assert "f_code31_mhz" not in figures


# ----------------------------------------------------------------------
# step
# ----------------------------------------------------------------------

def test_step_linear_code(tmp_path):
    figures, _ = run_bench("step", "fake_vco.spice", tmp_path, fake_f0="7meg", fake_df="0.2meg")
    assert figures["step_max_pct"] == pytest.approx(100 * 0.2 / 7.0, abs=0.01)
    assert figures["step_min_pct"] == pytest.approx(100 * 0.2 / 11.6, abs=0.01)


def test_step_largest_at_msb(tmp_path):
    figures, _ = run_bench("step", "fake_vco.spice", tmp_path, fake_extra="0.5meg")
    assert figures["step_max_pct"] == pytest.approx(100 * 0.7 / 10.0, abs=0.01)


def test_step_falling_at_msb(tmp_path):
    figures, _ = run_bench("step", "fake_vco.spice", tmp_path, fake_extra="-0.5meg")
    assert figures["step_min_pct"] == pytest.approx(-100 * 0.3 / 10.0, abs=0.01)
    assert figures["step_max_pct"] == pytest.approx(100 * 0.2 / 7.0, abs=0.01)


def test_step_clock_stopped(tmp_path):
    figures, log = run_bench("step", "fake_vco.spice", tmp_path, fake_stop="8u")
    assert "step_max_pct" not in figures
    assert "step_min_pct" not in figures
    assert "not found" in log


# ----------------------------------------------------------------------
# disturb
# ----------------------------------------------------------------------

def test_disturb_known_answers(tmp_path):
    figures, log = run_bench("disturb", "fake_disturb.spice", tmp_path)
    # 200 uA through 100 ohm before the load step
    assert figures["vout_before"] == pytest.approx(3.6 / (1 + 100 / 16650), abs=2e-3)
    # VIN 0.3 V down at tt, and 200 uA through 100 ohm
    assert figures["vout_min"] == pytest.approx(3.0 / (1 + 100 / 16650), abs=2e-3)
    assert figures["recovery_pct"] == pytest.approx(0, abs=0.01)
    assert figures["fwd_bias_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["below_vss_v"] == pytest.approx(0.1, abs=1e-3)


def test_disturb_recovery_after_the_supply_steps(tmp_path):
    figures, _ = run_bench("disturb", "fake_disturb.spice", tmp_path, fake_offset=-0.05)
    assert figures["recovery_pct"] == pytest.approx(100 * 0.05 / figures["vout_before"], rel=0.02)


def test_disturb_worst_junction_either_order(tmp_path):
    figures, _ = run_bench("disturb", "fake_disturb.spice", tmp_path, fake_fw_top=0.15, fake_fw_bot=0.3)
    assert figures["fwd_bias_v"] == pytest.approx(0.3, abs=1e-3)
    figures, _ = run_bench("disturb", "fake_disturb.spice", tmp_path, fake_fw_top=0.3, fake_fw_bot=0.15,
                           fake_fw_latch=0.35)
    assert figures["fwd_bias_v"] == pytest.approx(0.35, abs=1e-3)


def test_disturb_core_without_its_well_gives_no_junction_figure(tmp_path):
    # ngspice keeps the first definition of shrydo_core, which has no NWT
    figures, log = run_bench("disturb", ("fake_disturb_nowell.spice", "fake_disturb.spice"), tmp_path)
    assert "fwd_bias_v" not in figures
    assert "junction check: 2 nodes missing" in log
