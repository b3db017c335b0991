# ---------------------------------------------------------------------------
# test_merge_fingers.py  finger merging of an extracted netlist
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT   = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")

EXTRACTED = """\
* gt_test, extracted by Magic
.subckt gt_test a b g vss
X0 a g b vss sg13_lv_nmos ad=1e-13 pd=1e-06 as=2e-13 ps=2e-06 w=1u l=0.13u
X1 b g a vss sg13_lv_nmos ad=4e-13 pd=4e-06 as=3e-13 ps=3e-06 w=1u l=0.13u
X2 a g b vss sg13_lv_nmos ad=1e-13 pd=1e-06 as=1e-13 ps=1e-06 w=2u l=0.13u
X3 a b cap_cmim l=5u w=5u
X4 a net_1 vss rppd l=20u w=0.5u
Rfloat0 net_1 0 1e15
C0 a vss 1.5f
.ends
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    source.write_text(text)
    merged = tmp_path / "merged.spice"
    devices = tmp_path / "devices.control"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(merged), str(devices)],
                            capture_output=True, text=True, timeout=60)
    return result, merged, devices


def instances(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines()
            if line[:1] in "xXrRcC" and not line.startswith("*")}


def test_parallel_fingers_become_one_instance(tmp_path):
    result, merged, _ = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    assert "3 transistors in 2 instances" in result.stdout
    fields = instances(merged)["xn_a_g_b"]
    values = dict(field.split("=", 1) for field in fields[6:])
    assert values["m"] == "2"
    # X1 is written the other way round, so its source area belongs to a
    assert float(values["ad"]) == 2e-13
    assert float(values["as"]) == 3e-13
    assert float(values["pd"]) == 2e-06
    assert float(values["ps"]) == 3e-06


def test_other_sizes_and_devices_are_kept(tmp_path):
    _, merged, _ = run(tmp_path, EXTRACTED)
    lines = instances(merged)
    assert "m=1" in lines["xn_a_g_b_2"]
    assert lines["xc_a_b"][1:4] == ["a", "b", "cap_cmim"]
    assert lines["xr_a_net_1"][1:5] == ["a", "net_1", "vss", "rppd"]
    assert "Rfloat0" in lines and "C0" in lines


def test_device_names_by_kind(tmp_path):
    _, _, devices = run(tmp_path, EXTRACTED)
    text = devices.read_text()
    assert text.splitlines()[1] == ".control" and text.splitlines()[-1] == ".endc"
    assert "set core_nmos = ( $core_nmos xn_a_g_b )" in text
    assert "set core_nmos = ( $core_nmos xn_a_g_b_2 )" in text
    assert "set core_capacitors = ( $core_capacitors xc_a_b )" in text
    assert "set core_poly_resistors = ( $core_poly_resistors xr_a_net_1 )" in text
    assert "set core_resistors = ( $core_resistors rfloat0 )" in text


def test_finger_with_m_is_refused(tmp_path):
    result, _, _ = run(tmp_path, EXTRACTED.replace("w=2u l=0.13u", "w=2u l=0.13u m=2"))
    assert result.returncode != 0
    assert "already carries m or ng" in result.stderr
