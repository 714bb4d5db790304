import sys
import os

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from reduce import number, reduce  # noqa: E402

FINGER = "ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0"


def devices(lines):
    return [line.split() for line in lines if "mos" in line]


def test_parallel_fingers_merge_either_way_round():
    lines = [f"X0 out in VSS VSS sg13_hv_nmos {FINGER}", f"X1 VSS in out VSS sg13_hv_nmos {FINGER}",
             "C0 out VSS 1f"]
    out = reduce(lines)
    (device,) = devices(out)
    params = dict(word.split("=") for word in device[6:])
    assert params["w"] == "2u" and params["l"] == "1u" and params["m"] == "2"
    assert number(params["as"]) == pytest.approx(0.5e-12)
    assert "C0 out VSS 1f" in out


def test_junctions_follow_the_first_finger_round():
    lines = ["X0 out in VSS VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u",
             "X1 VSS in out VSS sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u"]
    params = dict(word.split("=") for word in devices(reduce(lines))[0][6:])
    assert number(params["ad"]) == pytest.approx(1e-12) and number(params["ps"]) == pytest.approx(8e-6)


def test_shorted_dummy_dropped_and_other_devices_kept():
    lines = [f"X0 VSS VSS VSS VSS sg13_hv_nmos {FINGER}", f"X1 out in VSS VSS sg13_hv_nmos {FINGER}",
             f"X2 out in VSS VSS sg13_hv_nmos {FINGER.replace('l=1u', 'l=2u')}",
             f"X3 cap gate cap VSS sg13_hv_nmos {FINGER}", f"X4 out other VSS VSS sg13_hv_nmos {FINGER}"]
    assert [device[0] for device in devices(reduce(lines))] == ["X1", "X2", "X3", "X4"]
