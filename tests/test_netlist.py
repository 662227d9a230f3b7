"""Known answers for the netlist reader"""

import pytest

from baltrin import netlist
from baltrin.netlist import NetlistError

NOTCH = """** sch_path: design/notch.sch
.subckt notch A T TRIM2 TRIM1 TRIM0 ENI VDD VSS
XMF F ENI SENSE VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XRSENSE SENSE VSS VSS rppd w=4e-6 l=1e-6 m=1 b=0
.ends
.subckt other A B
XRSENSE A B B rppd w=9e-6 l=9e-6 m=1 b=0
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "notch.spice"
    path.write_text(text)
    return path


def test_sense_resistor_size_is_read_from_its_own_cell(tmp_path):
    width, length = netlist.device_size(write(tmp_path, NOTCH), "notch", "XRSENSE")
    print(f"read {width:g} m by {length:g} m")
    assert width == pytest.approx(4e-6, rel=1e-12)
    assert length == pytest.approx(1e-6, rel=1e-12)


def test_scale_suffixes_and_continuations_are_read(tmp_path):
    text = ".subckt notch A B\nXRSENSE A B B rppd\n+ w=2.5u\n+ l=750n m=1\n.ends\n"
    assert netlist.device_size(write(tmp_path, text), "notch", "xrsense") == pytest.approx((2.5e-6, 750e-9))


@pytest.mark.parametrize("text, number", [("1meg", 1e6), ("0.13u", 0.13e-6), ("4e-6", 4e-6), ("2M", 2e-3)])
def test_spice_numbers(text, number):
    assert netlist.number(text) == pytest.approx(number)


def test_the_include_holds_both_sizes(tmp_path):
    output = tmp_path / "notch_sense.spice"
    assert netlist.main([str(write(tmp_path, NOTCH)), str(output)]) == 0
    text = output.read_text()
    print(text)
    assert ".param sense_width=4e-06 sense_length=1e-06" in text


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.device_size(tmp_path / "absent.spice", "notch", "XRSENSE")
    assert netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", [
    ".subckt notch A B\nXMF A B B sg13_lv_nmos w=6u l=0.13u\n.ends\n",
    ".subckt notch A B\nXRSENSE A B B rppd w=abc l=1e-6\n.ends\n",
    ".subckt notch A B\nXRSENSE A B B rppd w=4e-6\n.ends\n",
    ".subckt notch A B\nXRSENSE A B B rppd w=4e-6 l=0\n.ends\n",
    ".subckt notch A B\nXRSENSE A B B rppd w= l=1e-6\n.ends\n",
    ".subckt notch A B\nXRSENSE A B B rppd w=4e-6 l=1e-6\nXRSENSE A B B rppd w=4e-6 l=1e-6\n.ends\n",
    "XRSENSE A B B rppd w=4e-6 l=1e-6\n",
    "+ w=4e-6\n",
    "",
])
def test_a_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(NetlistError) as error:
        netlist.device_size(write(tmp_path, text), "notch", "XRSENSE")
    print(f"refused: {error.value}")
