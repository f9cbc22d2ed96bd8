"""Tests of the real-number model and its fitting"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import devices  # noqa: E402
import netlist  # noqa: E402
import passives  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
NETWORK = os.path.join(ROOT, "model", "network.sv")


def compile_sources(tmp_path, *sources):
    program = str(tmp_path / "model.vvp")
    print(f"compiling {', '.join(os.path.basename(source) for source in sources)}")
    result = subprocess.run(["iverilog", "-g2012", "-o", program, *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return program


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def network_figures(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("network")
    program = compile_sources(tmp_path, NETWORK, os.path.join(CASES, "network_check.sv"))
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def test_series_resistor_s21(network_figures):
    assert network_figures["series_s21_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-6)


def test_ladder_s21(network_figures):
    omega = 2 * math.pi * 10e9
    a, b, c, d = 1 - omega ** 2 * 1e-9 * 400e-15, 1j * omega * 1e-9, 1j * omega * 400e-15, 1
    expected = 2 / (a + b / 50 + c * 50 + d)
    assert network_figures["ladder_s21_re"] == pytest.approx(expected.real, abs=1e-8)
    assert network_figures["ladder_s21_im"] == pytest.approx(expected.imag, abs=1e-8)


def test_cascade_of_series_elements(network_figures):
    assert network_figures["cascade_b_im"] == pytest.approx(2 * math.pi * 10e9 * 1.02e-9, rel=1e-9)


def test_adjoint_transfer(network_figures):
    # 25 ohm at the input, -0.2 S into 50 ohm, then -0.1 S into 50 ohm
    assert network_figures["forward_transfer_ohm"] == pytest.approx(25 * 0.2 * 50 * 0.1 * 50, rel=1e-9)
    assert network_figures["adjoint_transfer_ohm"] == pytest.approx(network_figures["forward_transfer_ohm"], rel=1e-9)


def test_cascade_of_matched_gain_and_known_intercept(network_figures):
    # 20 dB matched, then 14 dB with -10 dBm IIP3 at its input: -30 dBm at the cascade's input
    assert network_figures["cascade_gain_db"] == pytest.approx(20 + 10 * math.log10(25), abs=1e-4)
    assert network_figures["cascade_iip3_dbm"] == pytest.approx(-30.0, abs=1e-4)


def test_degenerated_device_counts_second_order_once(network_figures):
    # series inversion of i = a1 v + a2 v^2 + a3 v^3 with v = vin - R i
    a1, a2, a3, ohm = 0.04, 0.6, 4.0, 10.0
    loop = 1 + a1 * ohm
    b1 = a1 / loop
    full = (a3 * loop - 2 * a2 ** 2 * ohm) / loop ** 5
    cubic = a3 / loop ** 4

    def intercept_dbm(b3):
        return 10 * math.log10(4 / 3 * abs(b1 / b3) / 8 / 1e-3)

    assert network_figures["degenerated_iip3_dbm"] == pytest.approx(intercept_dbm(full), abs=1e-4)
    assert network_figures["degenerated_cubic_iip3_dbm"] == pytest.approx(intercept_dbm(cubic), abs=1e-4)


def test_larger_product_in_either_order(network_figures):
    assert network_figures["larger_first"] == pytest.approx(9.0)
    assert network_figures["larger_second"] == pytest.approx(9.0)


def test_fit_returns_known_polynomial():
    centre = 0.8
    vbe = np.arange(centre - 0.02, centre + 0.02 + 1e-9, 0.5e-3)
    offset = vbe - centre
    current = 1e-4 + 3e-3 * offset + 0.05 * offset ** 2 + 0.4 * offset ** 3 - 2.0 * offset ** 4
    coefficients = devices.fit_polynomial(vbe, current, centre)
    assert coefficients == pytest.approx((1e-4, 3e-3, 0.05, 0.4), rel=1e-6)


def test_fit_fails_on_too_few_points():
    vbe = np.array([0.79, 0.80, 0.81])
    with pytest.raises(netlist.ModelError):
        devices.fit_polynomial(vbe, vbe ** 2, 0.8)


@pytest.fixture(scope="module")
def model_program(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("model")
    return compile_sources(tmp_path, NETWORK, os.path.join(ROOT, "model", "truka_lna.sv"))


def run_model(program, tmp_path, text):
    path = tmp_path / "parameters.txt"
    if text is not None:
        path.write_text(text)
    print(f"running the model on {path.name}")
    return subprocess.run(["vvp", "-n", program, f"+parameters={path}", f"+sweep={tmp_path / 'sweep.txt'}"],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("text", [
    None,
    "frequency 0 5e7\nfrequency 1 1e9\nscalar nonsense 1\n",
    "frequency 0 5e7\nfrequency 1 1e9\nscalar temperature_k abc\n",
    "frequency 0 5e7\nfrequency 2 1e9\n",
    "frequency 0 5e7\nfrequency 1 1e9\nfrequency 2 31e9\nscalar temperature_k 300\n",
    "frequency 0 5e7\nwire col nowhere 1e-15\n",
    "frequency 0 5e7\ndevice_y q1 14 0 1 0\n",
], ids=["missing", "unknown scalar", "garbled number", "frequency out of order", "scalars missing",
        "unknown net", "unknown Y entry"])
def test_model_fails_on_bad_parameters(model_program, tmp_path, text):
    result = run_model(model_program, tmp_path, text)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "iip3_dbm" not in result.stdout


def test_core_contents_fails_on_unknown_element(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cb_core rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1\n"
                    "X1 col base rfin gnd npn13g2 nx=1\nL1 col gnd 1n\n.ends\n"
                    ".subckt cascode_core ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2\n.ends\n")
    with pytest.raises(netlist.ModelError, match="does not know"):
        netlist.core_contents(netlist.read_subcircuits(str(path)))


def test_core_contents_fails_on_missing_passive(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cb_core rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1\n"
                    "X1 col base rfin gnd npn13g2 nx=1\n.ends\n"
                    ".subckt cascode_core ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2\n"
                    "X2 mid base2 e2 gnd npn13g2 nx=1\nX3 col3 base3 mid gnd npn13g2 nx=1\n.ends\n")
    with pytest.raises(netlist.ModelError, match="lacks the passives"):
        netlist.core_contents(netlist.read_subcircuits(str(path)))


def test_core_contents_counts_units_and_wiring():
    circuit = os.path.join(ROOT, "circuit")
    cells = {}
    for core in ("cb_core", "cascode_core"):
        cells.update(netlist.read_subcircuits(os.path.join(circuit, f"{core}.spice")))
    units, passives, headers, wires, step = netlist.core_contents(cells)
    assert units == {"q1": 6, "q2": 8, "q3": 8}
    assert len(step) == 14
    assert len(passives) == len(netlist.PASSIVES)
    assert {name: len(parts) for name, parts in headers.items()} == {"r_drop": 1, "r_b3": 1}
    assert wires == []


def test_spice_numbers():
    assert netlist.spice_number("4.17438e-15") == pytest.approx(4.17438e-15)
    assert netlist.spice_number("20p") == pytest.approx(20e-12)
    assert netlist.spice_number("1.2e-09") == pytest.approx(1.2e-9)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist.ModelError):
        netlist.spice_number("abc")


def extracted_cores(tmp_path, extra_cb="", extra_cascode=""):
    """The schematic cores with the header of R_drop split into fingers, one of them turned, as extraction writes
    them, and a shorted dummy bar beside the hold."""
    text = ""
    for core in ("cb_core", "cascode_core"):
        text += open(os.path.join(ROOT, "circuit", f"{core}.spice")).read()
    finger = "sg13_hv_pmos w=500u l=0.4u ng=25"
    text = text.replace("XMdrop feed1 enb1 vcc vcc sg13_hv_pmos w=1000u l=0.4u ng=50",
                        f"X0 feed1 enb1 vcc vcc {finger}\nX1 vcc enb1 feed1 vcc {finger}\n{extra_cb}")
    text = text.replace("XRh1 ", f"XRdummy gnd gnd gnd rppd w=0.5u l=58u b=0\n{extra_cascode}XRh1 ")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return netlist.read_subcircuits(str(path))


def test_core_contents_takes_extracted_fingers(tmp_path):
    units, passives, headers, wires, step = netlist.core_contents(extracted_cores(tmp_path))
    assert [nets for _, nets, _ in headers["r_drop"]] == [["feed1", "enb1", "vcc", "vcc"], ["vcc", "enb1", "feed1", "vcc"]]
    assert len(headers["r_b3"]) == 1


@pytest.mark.parametrize("extra_cb, extra_cascode, message", [
    ("X2 drop enb1 vcc vcc sg13_hv_pmos w=1u l=0.4u\n", "", "does not place"),
    ("", "XRextra base3 hold11 gnd rppd w=0.5u l=58u b=0\n", "12 bars"),
    ("", "XMextra hold11 en gnd gnd sg13_hv_nmos w=1u l=0.45u\n", "3 switches"),
    ("", "XMextra base2 en gnd gnd sg13_hv_nmos w=0.3u l=4u\n", "3 switches"),
    ("XMturned swg swd gnd gnd sg13_lv_nmos w=1u l=0.13u\n", "", "not on its switch's nets"),
    ("XCextra col swd cap_cmim w=11.5u l=11.5u\n", "", "2 DC blocks"),
    ("XMthin drop col gnd gnd sg13_lv_nmos w=1u l=0.13u\n", "", "does not know"),
], ids=["header on the wrong net", "extra hold bar", "extra hold switch", "bleeder off Q2's collector", "switch turned",
        "second block", "thin-oxide device off the step"])
def test_core_contents_fails_on_unplaced_switch_parts(tmp_path, extra_cb, extra_cascode, message):
    with pytest.raises(netlist.ModelError, match=message):
        netlist.core_contents(extracted_cores(tmp_path, extra_cb, extra_cascode))


def test_core_contents_fails_without_the_step_switch(tmp_path):
    cells = extracted_cores(tmp_path)
    cells["cb_core"]["lines"] = [fields for fields in cells["cb_core"]["lines"] if fields[0] != "XMsw"]
    with pytest.raises(netlist.ModelError, match="0 switch fingers"):
        netlist.core_contents(cells)


def test_wire_loads_fold_control_and_hold_nets():
    wires = [("cb_core", "feed1", "gnd", 1e-15), ("cascode_core", "hold4", "base3", 2e-15),
             ("cascode_core", "feed3", "vcc", 3e-15), ("cascode_core", "enb", "base3", 4e-15)]
    loads = [("ip1", 2e-15), ("col", 5e-15), ("en", 5e-15)]
    assert passives.wire_loads(wires, loads) == [("vcc", "gnd", 1e-15), ("gnd", "base3", 4e-15),
                                                 ("col", "gnd", 5e-15)]
