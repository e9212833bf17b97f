import pytest

from anpitch.layout import cdl
from anpitch.errors import AnpitchError

GOOD = """* title
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN1 Y A VSS VSS sg13_hv_nmos w=2u
+ l=600n ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=4.0E-6 L=0.5u
.ENDS
"""


def parse(tmp_path, text):
    path = tmp_path / "inv.cdl"
    path.write_text(text)
    return cdl.parse(path)


def test_devices_and_units(tmp_path):
    circuit = parse(tmp_path, GOOD)
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert circuit.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    first, second = circuit.devices
    assert (first.w, first.l, first.kind, first.hv) == (2.0, 0.6, "nmos", True)
    assert (second.w, second.l, second.kind) == (4.0, 0.5, "pmos")
    assert (first.fingers, second.fingers) == (1, 1)


def test_ng_gives_the_fingers(tmp_path):
    first, _ = parse(tmp_path, GOOD.replace("ng=1", "ng=2")).devices
    assert (first.fingers, first.w) == (2, 2.0)


@pytest.mark.parametrize("old, new, message", [
    (".ENDS\n", "", "has no .ENDS"),
    ("*.PININFO A:I", "*.PININFO A:X", "pin direction 'A:X'"),
    ("w=2u\n", "w=2q\n", "cannot read length '2q'"),
    ("+ l=600n", "+ ng=1", "XMN1 has no l"),
    ("m=1", "m=2", "m=2"),
    ("ng=1", "ng=0", "XMN1 has ng=0"),
    ("ng=1", "ng=-1", "XMN1 has ng=-1"),
    ("ng=1", "ng=two", "XMN1 has a garbled ng or m"),
    ("ng=1", "ng=1.5", "XMN1 has a garbled ng or m"),
    (".SUBCKT inv", "XBAD", "device outside a .SUBCKT"),
])
def test_garbled_schematic_fails(tmp_path, old, new, message):
    with pytest.raises(AnpitchError, match=message):
        parse(tmp_path, GOOD.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(AnpitchError, match="cannot read schematic"):
        cdl.parse(tmp_path / "none.cdl")


# the isolation resistor

RESISTOR = """.SUBCKT prot PAD Y VSS
*.PININFO PAD:I Y:O VSS:B
XR1 PAD Y VSS rppd w=2u l=4u
XMN1 Y VSS VSS VSS sg13_hv_nmos w=10u l=0.6u ng=4 m=1
.ENDS
"""


def test_resistor_is_read_apart_from_the_devices(tmp_path):
    circuit = parse(tmp_path, RESISTOR)
    assert [device.name for device in circuit.devices] == ["XMN1"]
    (resistor,) = circuit.resistors
    assert (resistor.plus, resistor.minus, resistor.bulk, resistor.w, resistor.l) == ("PAD", "Y", "VSS", 2.0, 4.0)
    assert circuit.nets() == ["PAD", "Y", "VSS"]


@pytest.mark.parametrize("old, new, message", [
    (" l=4u", "", "XR1 has no l"),
    ("w=2u", "w=2x", "cannot read length '2x'"),
    ("l=4u", "l=4u b=1", "XR1 has b=1"),
    ("l=4u", "l=4u m=2", "XR1 has m=2"),
    ("l=4u", "l=4u ps=0.18u", "XR1 has unknown parameter 'ps'"),
    ("XR1 PAD Y VSS rppd", "XR1 PAD Y rppd", "XR1 needs four nodes and a model"),
    ("rppd", "rhigh", "XR1 has unknown model 'rhigh'"),
])
def test_garbled_resistor_fails(tmp_path, old, new, message):
    with pytest.raises(AnpitchError, match=message):
        parse(tmp_path, RESISTOR.replace(old, new, 1))


def test_straight_resistor_may_say_so(tmp_path):
    (resistor,) = parse(tmp_path, RESISTOR.replace("l=4u", "l=4u b=0 m=1")).resistors
    assert resistor.l == 4.0
