import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from measure import MeasureError, combine_fingers, combined_netlist, spice_number  # noqa: E402

BANK = """.subckt bank a b g VSS
X0 a g a VSS sg13_lv_nmos ad=0.95p pd=5.38u as=14.7244p ps=0.17m w=5u l=0.13u pre_layout=0
X1 b g b VSS sg13_lv_nmos ad=0.95p pd=5.38u as=14.7244p ps=0.17m w=5u l=0.13u pre_layout=0
X2 a g a VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.13u pre_layout=0
X3 a g a VSS sg13_lv_nmos ad=1.7p pd=10.68u as=2.0p ps=8u w=2u l=0.13u pre_layout=0
X4 a g a VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u ng=2
X5 a g a VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u ng=2
C0 a VSS 1f
.ends
"""


def words_of(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1
    return {word.split("=")[0]: word.split("=")[1] for word in found[0] if "=" in word}, found[0]


def test_spice_numbers():
    assert spice_number("0.17m") == pytest.approx(0.17e-3)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("14.7244p") == pytest.approx(14.7244e-12)
    assert spice_number("5u") == pytest.approx(5e-6)
    assert spice_number("1e-6") == pytest.approx(1e-6)
    assert spice_number("{w}") is None and spice_number("5um") is None


def test_parallel_fingers_become_one_instance_with_kit_areas():
    lines = combine_fingers(BANK.splitlines(keepends=True))
    devices = [line for line in lines if line.startswith("X")]
    # X0 and X2 share nodes, w and l; X1 sits on other nodes, X3 is narrower, X4 and X5 have two gates
    assert [line.split()[0] for line in devices] == ["X0", "X1", "X3", "X4", "X5"]
    params, words = words_of(lines, "X0")
    assert words[1:6] == ["a", "g", "a", "VSS", "sg13_lv_nmos"]
    assert float(params["m"]) == 2
    # X2 gives as = 0, so the kit computes 5u x 0.34u and 2 x (5u + 0.34u) for both sides
    assert float(params["as"]) == pytest.approx((14.7244e-12 + 1.7e-12) / 2)
    assert float(params["ad"]) == pytest.approx((0.95e-12 + 1.7e-12) / 2)
    assert float(params["ps"]) == pytest.approx((0.17e-3 + 10.68e-6) / 2)
    assert float(params["pd"]) == pytest.approx((5.38e-6 + 10.68e-6) / 2)
    assert params["w"] == "5u" and params["l"] == "0.13u"
    # single fingers pass as written
    assert lines[lines.index(next(line for line in lines if line.startswith("X1")))] == BANK.splitlines(True)[2]
    assert sum(line.startswith("C0") for line in lines) == 1


def test_weights_follow_multipliers_in_either_order():
    one = "X0 a g a VSS sg13_lv_nmos w=1u l=0.13u m=3 as=1p ad=1p ps=1u pd=1u\n"
    two = "X1 a g a VSS sg13_lv_nmos w=1u l=0.13u as=5p ad=9p ps=5u pd=9u\n"
    for order in ((one, two), (two, one)):
        lines = combine_fingers([".subckt c a g VSS\n", *order, ".ends\n"])
        params, _ = words_of(lines, order[0].split()[0])
        assert float(params["m"]) == 4
        assert float(params["as"]) == pytest.approx(2e-12) and float(params["ad"]) == pytest.approx(3e-12)


def test_fingers_merge_only_within_one_subcircuit():
    text = (".subckt one a g VSS\nX0 a g a VSS sg13_lv_nmos w=1u l=0.13u as=1p ad=1p ps=1u pd=1u\n.ends\n"
            ".subckt two a g VSS\nX0 a g a VSS sg13_lv_nmos w=1u l=0.13u as=1p ad=1p ps=1u pd=1u\n.ends\n")
    assert combine_fingers(text.splitlines(True)) == text.splitlines(True)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        combined_netlist(tmp_path / "absent.spice", tmp_path)
    (tmp_path / "flat.spice").write_text("X0 a g a VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(MeasureError):
        combined_netlist(tmp_path / "flat.spice", tmp_path)
    with pytest.raises(MeasureError):
        combine_fingers([".subckt c a\n", "X0 a a a a sg13_lv_nmos w=1u l=1u\n"])
    with pytest.raises(MeasureError):
        combine_fingers([".ends\n"])


def test_combined_fingers_draw_the_same_current_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "osdi" / "psp103.osdi").exists():
        pytest.fail(f"no kit models under {kit}")
    cell = tmp_path / "cell.spice"
    cell.write_text(BANK.replace("ng=2", "ng=1"))
    combined = combined_netlist(cell, tmp_path / "out")
    currents = []
    for name, netlist in (("split", cell), ("combined", combined)):
        (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/psp103.osdi\n")
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"""fingers
.lib {kit}/models/cornerMOSlv.lib mos_tt
.include {netlist}
va a 0 SIN(0.6 0.3 3G)
vb b 0 0.9
vg g 0 SIN(0.6 0.5 5G)
xbank a b g 0 bank
.control
tran 5p 400p
let ia = -i(va)
wrdata {tmp_path / name}.txt ia
.endc
.end
""")
        subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
        currents.append(np.loadtxt(tmp_path / f"{name}.txt")[:, 1])
    assert currents[0].shape == currents[1].shape
    assert np.max(np.abs(currents[0])) > 1e-5  # the gate charge's current at 5 GHz
    assert np.max(np.abs(currents[0] - currents[1])) < 1e-9 * np.max(np.abs(currents[0]))
