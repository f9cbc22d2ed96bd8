"""Measurement scripts against cases with known answers"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(script, tmp_path, files, log="clean_run.log", temperature="27"):
    """Lay case files out as a run folder, run one script on it, and parse its figures."""
    for case, name in (files.items() if isinstance(files, dict) else files):
        shutil.copy(os.path.join(CASES, case), tmp_path / name)
    if log:
        shutil.copy(os.path.join(CASES, log), tmp_path / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP=temperature)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", script)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    print(result.stdout, result.stderr)
    run_script.output = result.stdout
    return result.returncode, figures


def run_deck(tmp_path, name, deck):
    """Run one ngspice deck in the run folder, with its log where the scripts read it."""
    (tmp_path / name).write_text(deck)
    with open(tmp_path / "run.log", "w") as log:
        ngspice = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT)
    assert ngspice.returncode == 0


# sparam
LOW_MODE = {"step_of_10db_two_port.s2p": "sparam_low.s2p", "stable_above_80ghz.s2p": "sparam_low_above.s2p"}


def sparam_files(high, above="stable_above_80ghz.s2p", low=None):
    """Case files for both gain modes, as (case, name) pairs: the high-gain sweeps and, unless given, a low-gain mode 10 dB down."""
    files = list((low if low is not None else LOW_MODE).items()) + [(high, "sparam.s2p")]
    if above:
        files.append((above, "sparam_above.s2p"))
    return files


def test_sparam_known_two_port(tmp_path):
    code, figures = run_script("sparam.py", tmp_path, sparam_files("stable_two_port.s2p"))
    assert code == 0
    assert figures["s21_min_db"] == pytest.approx(9.5424, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-13.979, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(-10.458, abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(-26.021, abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["k_min"] == pytest.approx(2.927, abs=1e-3)
    assert figures["delta_max"] == pytest.approx(0.09, abs=1e-6)
    assert figures["k_min_above_80ghz"] == pytest.approx(2.927, abs=1e-3)
    assert figures["s22_max_above_80ghz_db"] == pytest.approx(-10.458, abs=1e-3)


# the low-gain mode's K takes the 300 GHz sweep as well as the 80 GHz one
LOW_GAIN_CASES = {
    "both modes": ("stable_two_port.s2p", None,
                   {"gain_step_db": (10.0, 1e-4), "s21_low_31ghz_db": (-0.4576, 1e-3), "s11_low_max_db": (-13.979, 1e-3),
                    "s22_low_max_db": (-10.458, 1e-3), "k_low_min": (2.927, 1e-3), "delta_low_max": (0.09, 1e-6)}),
    "low mode unstable above 80 GHz": ("stable_two_port.s2p",
                                       {"step_of_10db_two_port.s2p": "sparam_low.s2p",
                                        "unstable_at_300ghz.s2p": "sparam_low_above.s2p"},
                                       {"k_low_min": (-0.024667, 1e-5), "k_min_above_80ghz": (2.927, 1e-3)}),
    "low mode alone stable": ("step_of_10db_two_port.s2p",
                              {"stable_two_port.s2p": "sparam_low.s2p", "stable_above_80ghz.s2p": "sparam_low_above.s2p"},
                              {"gain_step_db": (-10.0, 1e-4), "k_low_min": (2.927, 1e-3)}),
}


@pytest.mark.parametrize("case", LOW_GAIN_CASES)
def test_sparam_low_gain_mode(tmp_path, case):
    high, low, expected = LOW_GAIN_CASES[case]
    code, figures = run_script("sparam.py", tmp_path, sparam_files(high, low=low))
    assert code == 0
    for name, (value, tolerance) in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_sparam_k_above_80ghz_at_the_last_point(tmp_path):
    code, figures = run_script("sparam.py", tmp_path, sparam_files("stable_two_port.s2p", "unstable_at_300ghz.s2p"))
    assert code == 0
    assert figures["k_min"] == pytest.approx(2.927, abs=1e-3)
    assert figures["s22_max_above_80ghz_db"] == pytest.approx(1.5836, abs=1e-3)
    assert figures["k_min_above_80ghz"] == pytest.approx(-0.024667, abs=1e-5)


def test_sparam_swapped_ports_are_seen(tmp_path):
    code, figures = run_script("sparam.py", tmp_path, sparam_files("swapped_ports.s2p"))
    assert code == 0
    assert figures["s21_min_db"] == pytest.approx(-26.021, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-10.458, abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(9.5424, abs=1e-3)


@pytest.mark.parametrize("case", ["gain_low_at_band_start.s2p", "gain_low_at_band_end.s2p"])
def test_sparam_worst_in_band_either_order(tmp_path, case):
    code, figures = run_script("sparam.py", tmp_path, sparam_files(case))
    assert code == 0
    assert figures["s21_min_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["s21_max_db"] == pytest.approx(12.0412, abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(-13.979, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(-4.437, abs=1e-3)


def test_sparam_k_at_the_last_point(tmp_path):
    code, figures = run_script("sparam.py", tmp_path, sparam_files("unstable_at_80ghz.s2p"))
    assert code == 0
    assert figures["k_min"] == pytest.approx(0.87533, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.84, abs=1e-6)


@pytest.mark.parametrize("files", [{}, {"garbled.s2p": "sparam.s2p"}, {"short_sweep.s2p": "sparam.s2p"},
                                   {"stable_two_port.s2p": "sparam.s2p"},
                                   {"stable_two_port.s2p": "sparam.s2p", "garbled.s2p": "sparam_above.s2p"},
                                   {"stable_two_port.s2p": "sparam.s2p", "stable_above_80ghz.s2p": "sparam_above.s2p"},
                                   sparam_files("stable_two_port.s2p", low={"garbled.s2p": "sparam_low.s2p",
                                                                            "stable_above_80ghz.s2p": "sparam_low_above.s2p"}),
                                   sparam_files("stable_two_port.s2p", low={"step_of_10db_two_port.s2p": "sparam_low.s2p"}),
                                   sparam_files("stable_two_port.s2p", low={"short_sweep.s2p": "sparam_low.s2p",
                                                                            "stable_above_80ghz.s2p": "sparam_low_above.s2p"})])
def test_sparam_fails_without_good_data(tmp_path, files):
    code, figures = run_script("sparam.py", tmp_path, files)
    assert code != 0
    assert "s21_min_db" not in figures


def test_sparam_fails_on_stalled_log(tmp_path):
    code, _ = run_script("sparam.py", tmp_path, sparam_files("stable_two_port.s2p"), log="stalled_run.log")
    assert code != 0


def test_sparam_fails_without_log(tmp_path):
    code, _ = run_script("sparam.py", tmp_path, sparam_files("stable_two_port.s2p"), log=None)
    assert code != 0


# noise
def noise_files(case, low="noise_factor_two.txt"):
    return [(case, "noise.txt"), ("noise_devices_rawfile.txt", "noise_devices.raw"), (low, "noise_low.txt")]


def test_noise_flat_factor_two(tmp_path):
    code, figures = run_script("noise.py", tmp_path, noise_files("noise_factor_two.txt"))
    assert code == 0
    assert figures["nf_avg_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_low_gain_mode_apart(tmp_path):
    code, figures = run_script("noise.py", tmp_path, noise_files("noise_factor_two.txt", low="noise_factor_ramp.txt"))
    assert code == 0
    assert figures["nf_avg_db"] == pytest.approx(3.0103, abs=1e-3)
    assert figures["nf_low_avg_db"] == pytest.approx(4.7712, abs=1e-3)


def test_noise_averages_the_factor_in_band(tmp_path):
    code, figures = run_script("noise.py", tmp_path, noise_files("noise_factor_ramp.txt"))
    assert code == 0
    assert figures["nf_avg_db"] == pytest.approx(4.7712, abs=1e-3)
    assert figures["nf_max_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["nf_min_db"] == pytest.approx(3.0103, abs=1e-3)


def test_noise_names_the_largest_device(tmp_path):
    code, _ = run_script("noise.py", tmp_path, noise_files("noise_factor_two.txt"))
    assert code == 0
    lines = [line.split() for line in run_script.output.splitlines() if line.startswith("  ")]
    assert lines[0][0] == "q.x1" and float(lines[0][1]) == pytest.approx(90.0, abs=0.1)
    assert lines[1][0] == "rsource" and float(lines[1][1]) == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("files", [
    {},
    {"noise_short_band.txt": "noise.txt", "noise_devices_rawfile.txt": "noise_devices.raw"},
    {"noise_silent.txt": "noise.txt", "noise_devices_rawfile.txt": "noise_devices.raw"},
    {"noise_factor_two.txt": "noise.txt"},
    {"garbled.s2p": "noise.txt", "noise_devices_rawfile.txt": "noise_devices.raw"},
    {"noise_factor_two.txt": "noise.txt", "garbled.s2p": "noise_devices.raw"},
    noise_files("noise_factor_two.txt", low="garbled.s2p"),
    noise_files("noise_factor_two.txt", low="noise_silent.txt"),
    noise_files("noise_factor_two.txt")[:2],
])
def test_noise_fails_without_good_data(tmp_path, files):
    code, figures = run_script("noise.py", tmp_path, files)
    assert code != 0
    assert "nf_avg_db" not in figures


@pytest.mark.parametrize("temperature, expected_db, expected_low_db", [
    ("16.85", 10 * np.log10(4), 10.0),
    ("125", 10 * np.log10(1 + 3 * 398.15 / 290), 10 * np.log10(1 + 9 * 398.15 / 290)),
])
def test_noise_of_a_pad_through_ngspice(tmp_path, temperature, expected_db, expected_low_db):
    # A matched pad of loss L at T has F = 1 + (L - 1) T / 290 K, whatever the source's own temperature.
    deck = open(os.path.join(CASES, "pad_noise.sp")).read().replace(".temp 16.85", f".temp {temperature}")
    run_deck(tmp_path, "pad_noise.sp", deck)
    code, figures = run_script("noise.py", tmp_path, {}, log=None)
    assert code == 0
    assert figures["nf_avg_db"] == pytest.approx(expected_db, abs=1e-3)
    assert figures["nf_low_avg_db"] == pytest.approx(expected_low_db, abs=1e-3)


# startup
def test_startup_precharged_core_is_seen(tmp_path):
    code, figures = run_script("startup.py", tmp_path, {"startup_ramp_precharged.txt": "startup_ramp.txt",
                                                         "startup_live.txt": "startup_live.txt"})
    assert code == 0
    assert figures["core_start_max_v"] == pytest.approx(0.7, abs=1e-12)


def test_startup_settled(tmp_path):
    code, figures = run_script("startup.py", tmp_path, {"startup_ramp_settled.txt": "startup_ramp.txt",
                                                         "startup_live.txt": "startup_live.txt"})
    assert code == 0
    assert figures["settle_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ip1_error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["ip1_settle_us"] == pytest.approx(1.0, abs=1e-6)
    assert figures["core_start_max_v"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case", ["startup_ramp_ip1_worst.txt", "startup_ramp_ic2_worst.txt"])
def test_startup_worst_either_order(tmp_path, case):
    code, figures = run_script("startup.py", tmp_path, {case: "startup_ramp.txt",
                                                         "startup_live.txt": "startup_live.txt"})
    assert code == 0
    assert figures["settle_error_pct"] == pytest.approx(1.5, abs=1e-3)


def test_startup_dead_core_reads_as_failure(tmp_path):
    code, figures = run_script("startup.py", tmp_path, {"startup_ramp_dead.txt": "startup_ramp.txt",
                                                         "startup_live.txt": "startup_live.txt"})
    assert code == 0
    assert figures["settle_error_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["settle_error_pct"] > 2


@pytest.mark.parametrize("files", [
    {"startup_ramp_cut.txt": "startup_ramp.txt", "startup_live.txt": "startup_live.txt"},
    {"startup_ramp_dead.txt": "startup_ramp.txt", "startup_live_dead.txt": "startup_live.txt"},
    {"startup_ramp_settled.txt": "startup_ramp.txt"},
    {"garbled.s2p": "startup_ramp.txt", "startup_live.txt": "startup_live.txt"},
])
def test_startup_fails_without_good_data(tmp_path, files):
    code, figures = run_script("startup.py", tmp_path, files)
    assert code != 0
    assert "settle_error_pct" not in figures


def test_startup_fails_on_stalled_log(tmp_path):
    code, _ = run_script("startup.py", tmp_path, {"startup_ramp_settled.txt": "startup_ramp.txt",
                                                   "startup_live.txt": "startup_live.txt"}, log="stalled_run.log")
    assert code != 0


# dc
@pytest.mark.parametrize("case", ["dc_q1_highest.txt", "dc_q3_highest.txt"])
def test_dc_end_of_ramp_either_order(tmp_path, case):
    code, figures = run_script("dc.py", tmp_path, {case: "dc.txt"})
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["power_mw"] == pytest.approx(6.15, abs=1e-6)
    assert figures["ic1_ma"] == pytest.approx(0.52, abs=1e-9)
    assert figures["ic2_ma"] == pytest.approx(3.0, abs=1e-6)
    assert figures["mirror1_error_pct"] == pytest.approx(100 * (0.52 / (3 * 0.175) - 1), abs=1e-4)
    assert figures["mirror2_error_pct"] == pytest.approx(100 * (3.0 / (4 * 0.76) - 1), abs=1e-4)
    assert figures["vcb_q1_v"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vcb_q2_v"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["vsd_min_v"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("files", [{"dc_cut.txt": "dc.txt"}, {}, {"garbled.s2p": "dc.txt"},
                                   {"dc_core_off.txt": "dc.txt"}])
def test_dc_fails_without_good_data(tmp_path, files):
    code, figures = run_script("dc.py", tmp_path, files)
    assert code != 0
    assert "vce_max_v" not in figures


# iip3
def write_two_tone(path, stop, source, tones, products, base=((0.04, 0.05), (2e-5, 4e-6))):
    """Write a two-tone run: source tones at 31.000 and 31.050 GHz, output and base tones there and products at 30.950 and 31.100 GHz."""
    time = np.arange(0, stop + 1e-16, 0.25e-12)
    frequencies = (31.000e9, 31.050e9, 30.950e9, 31.100e9)
    vout = sum(a * np.cos(2 * np.pi * f * time + 0.3) for a, f in zip((*tones, *products), frequencies))
    vsource = sum(a * np.cos(2 * np.pi * f * time) for a, f in zip(source, frequencies))
    vbase2 = sum(a * np.cos(2 * np.pi * f * time - 0.2) for a, f in zip((*base[0], *base[1]), frequencies))
    np.savetxt(path, np.column_stack([time, vout, vsource, vbase2]), header="time vout vsource vbase2", comments="")


def test_iip3_known_tones_either_order(tmp_path):
    # sources -50 and -40 dBm available, outputs -10 and -4 dBm, products -70 and -76 dBm, worst of each in both orders
    write_two_tone(tmp_path / "iip3_low.txt", 140e-9, (2e-3, 2.2e-3), (0.1, 0.2), (1e-4, 0.5e-4))
    write_two_tone(tmp_path / "iip3_high.txt", 140e-9, (6.9e-3, 6.32456e-3), (0.2, 0.1), (0.5e-4, 1e-4),
                   base=((0.05, 0.04), (4e-6, 2e-5)))
    code, figures = run_script("iip3.py", tmp_path, {})
    assert code == 0
    assert figures["pin_low_dbm"] == pytest.approx(-50.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["gain_high_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-10.0, abs=0.01)
    # base tones 0.04 V at worst, products 20 uV at worst: 33.01 dB of ratio
    assert figures["iip3_base2_low_dbm"] == pytest.approx(-50.0 + 10 * np.log10(2000), abs=0.01)
    assert figures["iip3_base2_high_dbm"] == pytest.approx(-40.0 + 10 * np.log10(2000), abs=0.01)


def test_iip3_of_a_known_cubic_through_ngspice(tmp_path):
    run_deck(tmp_path, "cubic_two_tone.sp", open(os.path.join(CASES, "cubic_two_tone.sp")).read())
    code, figures = run_script("iip3.py", tmp_path, {}, log=None)
    assert code == 0
    for level in ("low", "high"):
        assert figures[f"iip3_{level}_dbm"] == pytest.approx(-10.0, abs=0.02)
        assert figures[f"iip3_base2_{level}_dbm"] == pytest.approx(10 * np.log10(4 / 3 * 2 / 20 / 400 / 1e-3), abs=0.02)


def test_iip3_fails_on_short_run(tmp_path):
    write_two_tone(tmp_path / "iip3_low.txt", 50e-9, (2e-3, 2e-3), (0.1, 0.1), (1e-4, 1e-4))
    write_two_tone(tmp_path / "iip3_high.txt", 140e-9, (2e-3, 2e-3), (0.1, 0.1), (1e-4, 1e-4))
    code, figures = run_script("iip3.py", tmp_path, {})
    assert code != 0


def test_iip3_fails_without_data(tmp_path):
    write_two_tone(tmp_path / "iip3_low.txt", 140e-9, (2e-3, 2e-3), (0.1, 0.1), (1e-4, 1e-4))
    code, figures = run_script("iip3.py", tmp_path, {})
    assert code != 0


# powerdown
def run_powerdown_deck(tmp_path, replace=()):
    deck = open(os.path.join(CASES, "powerdown_rc.sp")).read()
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    run_deck(tmp_path, "powerdown_rc.sp", deck)
    return run_script("powerdown.py", tmp_path, {}, log=None)


@pytest.mark.parametrize("taus", [
    "tau_ic1=100n tau_ic2=50n tau_ptat=50n",
    "tau_ic1=50n tau_ic2=100n tau_ptat=50n",
    "tau_ic1=50n tau_ic2=50n tau_ptat=100n",
], ids=["ic1 slowest", "ic2 slowest", "ptat slowest"])
def test_powerdown_rc_through_ngspice(tmp_path, taus):
    code, figures = run_powerdown_deck(tmp_path, [("tau_ic1=100n tau_ic2=50n tau_ptat=50n", taus)])
    assert code == 0
    # the step lands 0.1 ns after 4 us
    assert figures["wake_error_200ns_pct"] == pytest.approx(100 * np.exp(-199.9 / 100), rel=2e-3)
    assert figures["wake_error_500ns_pct"] == pytest.approx(100 * np.exp(-499.9 / 100), rel=5e-3)
    assert figures["ioff_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["ioff_after_1us_ua"] == pytest.approx(8.0, rel=1e-6)
    assert figures["vce_off_max_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["vce_run_max_v"] == pytest.approx(1.25, abs=1e-9)
    assert figures["thin_oxide_max_v"] == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("peak, device", [("1.25", "q1"), ("0.6", "q3")])
def test_powerdown_largest_vce_over_the_run_either_device(tmp_path, peak, device):
    code, figures = run_powerdown_deck(tmp_path, [("pulse_peak=1.25", f"pulse_peak={peak}")])
    assert code == 0
    assert figures["vce_run_max_v"] == pytest.approx(max(float(peak), 0.9), abs=1e-9)
    assert f"largest Vce over the run is {device} at" in run_script.output


@pytest.mark.parametrize("replace", [
    [("tran 1n 8u 0 2n", "tran 1n 5u 0 2n")],
    [("let ic1 = 1 + 0 * time", "let ic1 = 0 * time")],
    [("wrdata powerdown_live.txt", "wrdata elsewhere.txt")],
    [("let ptat_sd = 0 * time\n", ""), (" ptat_sd ", " ")],
    [("let cb_swg = v(gate)\n", ""), (" cb_swg\n", "\n")],
], ids=["cut run", "dead live run", "no live run", "core net missing", "switch net missing"])
def test_powerdown_fails_without_good_data(tmp_path, replace):
    code, figures = run_powerdown_deck(tmp_path, replace)
    assert code != 0
    assert "wake_error_500ns_pct" not in figures


def test_powerdown_thin_oxide_in_the_input_core(tmp_path):
    code, figures = run_powerdown_deck(tmp_path, [("gate_peak=1.1", "gate_peak=1.45")])
    assert code == 0
    assert figures["thin_oxide_max_v"] == pytest.approx(1.45, abs=1e-9)
    assert "XMsw in cb_core vgs" in run_script.output or "XMsw in cb_core vgd" in run_script.output


def test_powerdown_thin_oxide_outside_the_core_fails(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "measure"))
    import powerdown
    (tmp_path / "other.spice").write_text(".subckt other a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(powerdown.MeasureError, match="thin-oxide"):
        powerdown.thin_oxide_devices(str(tmp_path))
    devices = powerdown.thin_oxide_devices(os.path.join(ROOT, "circuit"))
    assert ("XMA in ptat_core", "ptat_core", "nb", "pg", "vsw") in devices
    assert ("XMsw in cb_core", "cb_core", "swd", "swg", "gnd") in devices


def test_dc_replicas_match_the_mirror_emitter_resistors():
    # dc reads each mirror input against replicas of RE1 and RE2a, so their sizes must follow the schematic
    def geometry(path, name):
        for line in open(path):
            fields = line.split()
            if fields and fields[0] == name:
                return sorted(field for field in fields if field.startswith(("w=", "l=")))
        raise AssertionError(f"{name} is not in {path}")

    mirror = os.path.join(ROOT, "circuit", "bias_mirror.spice")
    deck = os.path.join(ROOT, "benches", "dc.sp")
    assert geometry(deck, "Xreplica1") == geometry(mirror, "XRE1")
    assert geometry(deck, "Xreplica2") == geometry(mirror, "XRE2a")


# gain_toggle
def run_toggle_deck(tmp_path, replace=()):
    deck = open(os.path.join(CASES, "gain_toggle_tone.sp")).read()
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    run_deck(tmp_path, "gain_toggle_tone.sp", deck)
    return run_script("gain_toggle.py", tmp_path, {}, log=None)


def test_gain_toggle_known_envelope_through_ngspice(tmp_path):
    code, figures = run_toggle_deck(tmp_path)
    assert code == 0
    # closed-form settling plus half of the 10-period envelope window
    lag_ns = 0.5 * 10 / 31
    assert figures["toggle_to_low_ns"] == pytest.approx(10 * np.log(17.721) + lag_ns, abs=0.05)
    assert figures["toggle_to_high_ns"] == pytest.approx(5 * np.log(6.2877) + lag_ns, abs=0.05)
    assert figures["toggle_settle_ns"] == figures["toggle_to_low_ns"]
    assert figures["toggle_step_db"] == pytest.approx(10.0, abs=0.01)


def test_gain_toggle_slowest_return(tmp_path):
    code, figures = run_toggle_deck(tmp_path, [("tau_low=10n tau_high=5n", "tau_low=5n tau_high=12n")])
    assert code == 0
    assert figures["toggle_settle_ns"] == figures["toggle_to_high_ns"]
    assert figures["toggle_to_high_ns"] == pytest.approx(12 * np.log(6.2877) + 0.5 * 10 / 31, abs=0.05)


@pytest.mark.parametrize("replace", [
    [("tau_low=10n", "tau_low=60n")],
    [("1.5 135n 1.5 135.1n 0", "0 135n 0 135.1n 0")],
    [("Bout out 0 v = 0.1 *", "Bout out 0 v = 0 *")],
    [("low=0.316228", "low=0.9")],
    [("wrdata gain_toggle.txt", "wrdata elsewhere.txt")],
    [("tran 1.00806p 260n 0 1.00806p", "tran 1.00806p 240n 0 1.00806p")],
], ids=["not settled", "no toggle", "no tone", "no step", "no data", "cut run"])
def test_gain_toggle_fails_without_good_data(tmp_path, replace):
    code, figures = run_toggle_deck(tmp_path, replace)
    assert code != 0
    assert "toggle_settle_ns" not in figures


# p1db
def run_p1db_deck(tmp_path, replace=()):
    """Put the cubic under the bench's own sweep and run it through ngspice and the script."""
    bench = open(os.path.join(ROOT, "benches", "p1db.sp")).read()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    deck = open(os.path.join(CASES, "p1db_cubic.sp")).read()
    for old, new in replace:
        assert old in deck
        deck = deck.replace(old, new)
    assert deck.endswith("\n.end\n")
    run_deck(tmp_path, "p1db_cubic.sp", deck[:-len(".end\n")] + control + "\n.end\n")
    return run_script("p1db.py", tmp_path, {}, log=None)


def cubic_p1db_dbm(a1, a3):
    return 10 * np.log10(4 / 3 * a1 / a3 * (1 - 10 ** (-1 / 20)) / (8 * 50) / 1e-3)


def test_p1db_of_a_known_cubic_through_ngspice(tmp_path):
    code, figures = run_p1db_deck(tmp_path)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_dbm(3, 100), abs=0.02)
    assert figures["p1db_low_dbm"] == pytest.approx(cubic_p1db_dbm(1, 10), abs=0.02)
    assert figures["small_signal_gain_db"] == pytest.approx(20 * np.log10(6), abs=0.005)
    assert figures["small_signal_gain_low_db"] == pytest.approx(20 * np.log10(2), abs=0.005)
    assert figures["expansion_db"] == pytest.approx(0, abs=0.005)
    assert figures["expansion_low_db"] == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("replace", [
    [("(v(gain_low) > 0.75 ? 10 : 100)", "0")],
    [("(v(gain_low) > 0.75 ? 10 : 100)", "(v(gain_low) > 0.75 ? 0 : 100)")],
], ids=["linear", "low gain linear"])
def test_p1db_fails_without_compression(tmp_path, capsys, replace):
    code, figures = run_p1db_deck(tmp_path, replace)
    assert code != 0
    assert "p1db_dbm" not in figures and "p1db_low_dbm" not in figures
    assert "never by 1 dB" in capsys.readouterr().out


def write_sweep(path, gains_db, pins=(-50, -45, -40, -35, -30, -25, -20, -15), drift_db=0.0):
    """Write a sweep of both modes with the given gains at each input power."""
    rows = []
    for mode in (0, 1):
        for pin, gain in zip(pins, gains_db):
            source = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
            out = source / 2 * 10 ** (gain / 20)
            rows.append((mode, pin, source, out, out * 10 ** (-drift_db / 20)))
    np.savetxt(path, rows, header="gain_low pin_dbm source_v out_v out_before_v", comments="", fmt="%.9g")


def crossing_from_20_to_15_dbm():
    # 0.5 and 1.5 dB of compression at -20 and -15 dBm: a ratio of 0.94406 and 0.84140 against 10 and 31.623 uW
    ratio_20, ratio_15, target = 10 ** (-0.5 / 20), 10 ** (-1.5 / 20), 10 ** (-1 / 20)
    crossing_mw = 10 ** -2 + (ratio_20 - target) * (10 ** -1.5 - 10 ** -2) / (ratio_20 - ratio_15)
    return 10 * np.log10(crossing_mw)


def test_p1db_interpolates_between_points(tmp_path):
    write_sweep(tmp_path / "p1db.txt", (12, 12, 12, 12, 11.9, 11.7, 11.5, 10.5))
    code, figures = run_script("p1db.py", tmp_path, {})
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(crossing_from_20_to_15_dbm(), abs=1e-4)
    assert figures["small_signal_gain_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["expansion_db"] == 0


def test_p1db_measures_from_the_small_signal_gain_past_expansion(tmp_path):
    # 1 dB of expansion at -30 dBm, then the same fall through 11.5 and 10.5 dB as above
    write_sweep(tmp_path / "p1db.txt", (12, 12, 12, 12.5, 13, 12.5, 11.5, 10.5))
    code, figures = run_script("p1db.py", tmp_path, {})
    assert code == 0
    assert figures["expansion_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["expansion_low_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["p1db_dbm"] == pytest.approx(crossing_from_20_to_15_dbm(), abs=1e-4)


@pytest.mark.parametrize("gains_db, drift_db, message", [
    ((12, 12.1, 12.2, 12.2, 12, 11.5, 11, 10), 0.0, "no flat small-signal gain"),
    ((12, 12, 12, 11.9, 11.7, 11.5, 11.3, 11.2), 0.0, "never by 1 dB"),
    ((12, 12, 12, 12, 11.9, 11.7, 11.5, 10.5), 0.05, "still moves"),
], ids=["expanding", "short of 1 dB", "unsettled"])
def test_p1db_fails_on_a_bad_sweep(tmp_path, capsys, gains_db, drift_db, message):
    write_sweep(tmp_path / "p1db.txt", gains_db, drift_db=drift_db)
    code, figures = run_script("p1db.py", tmp_path, {})
    assert code != 0
    assert not figures
    assert message in capsys.readouterr().out


def test_p1db_fails_on_too_few_points(tmp_path, capsys):
    write_sweep(tmp_path / "p1db.txt", (12, 12, 10), pins=(-50, -45, -40))
    code, figures = run_script("p1db.py", tmp_path, {})
    assert code != 0
    assert not figures
    assert "too few" in capsys.readouterr().out


@pytest.mark.parametrize("files", [{}, {"garbled.s2p": "p1db.txt"}], ids=["missing", "garbled"])
def test_p1db_fails_without_good_data(tmp_path, files):
    code, figures = run_script("p1db.py", tmp_path, files)
    assert code != 0
    assert not figures
