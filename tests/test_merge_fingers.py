"""Short tests of layout/merge_fingers.py: parallel fingers become one device."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parent.parent / "layout/merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def test_fingers_in_both_orientations_merge():
    lines = [".subckt a P G VSS\n",
             "X1 P G VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0\n",
             "X2 VSS G P VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0\n",
             "X3 T P cap_cmim l=36.46u w=36.46u\n",
             "C1 T VSS 1.5f\n", ".ends\n"]
    out = mf.merge(lines)
    dev = devices(out)
    assert len(dev) == 2                       # one transistor, the capacitor
    mos = dict(w.split("=") for w in dev[0][6:])
    assert mos["w"] == "4u" and mos["ng"] == "2" and mos["l"] == "0.45u"
    # drain is the net sorted first (P before VSS): 0.38p + 0.38p on P
    assert dev[0][1] == "P" and mos["ad"] == "0.76p" and mos["as"] == "1.36p"
    assert "C1 T VSS 1.5f\n" in out


def test_different_gates_or_lengths_stay_apart():
    lines = ["X1 P G VSS VSS sg13_hv_nmos w=2u l=0.45u\n",
             "X2 P H VSS VSS sg13_hv_nmos w=2u l=0.45u\n",
             "X3 P G VSS VSS sg13_hv_nmos w=2u l=1u\n"]
    assert len(devices(mf.merge(lines))) == 3


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        mf.merge(["X1 P G VSS VSS sg13_hv_nmos w=2x l=0.45u\n"])
    with pytest.raises(ValueError):
        mf.merge(["X1 P G VSS VSS sg13_hv_nmos l=0.45u\n"])
