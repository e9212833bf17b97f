kind = "converter"

[ports]
A = { track = "chain", edges = ["bottom"] }
Y = { track = "chain", edges = ["top"] }
VDDIO = { strap = "VDDIO" }
VDD = { strap = "VDD" }
VSS = { strap = "VSS" }

[nets]
A = "vddio"
X = "vddio"
B = "vddio"
n1 = "vddio"
n2 = "vddio"
C = "vdd"
Y = "vdd"
VDDIO = "vddio"
VDD = "vdd"
VSS = "ground"

[[group]]
name = "nmos"
row = "bottom"
ring = "nmos"
supply = "VSS"
devices = ["XMN2", "XMN1", "XMN4", "XMN3", "XMN5"]

[[group]]
name = "nmos_lv"
row = "bottom"
ring = "nmos"
supply = "VSS"
devices = ["XMN6"]

[[group]]
name = "pmos"
row = "top"
ring = "pmos"
supply = "VDDIO"
devices = ["XMP2", "XMP1", "XMP4", "XMP3"]

[[group]]
name = "pmos_vdd"
row = "top"
ring = "pmos"
supply = "VDD"
devices = ["XMP5"]

[[group]]
name = "pmos_lv"
row = "top"
ring = "pmos"
supply = "VDD"
devices = ["XMP6"]
