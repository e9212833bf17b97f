kind = "receiver"

[ports]
A = { track = "pad", edges = ["bottom", "top"] }
Y = { track = "chain", edges = ["top"] }
VDDIO = { strap = "VDDIO" }
VSS = { strap = "VSS" }

[nets]
A = "vddio"
Y = "vddio"
X = "vddio"
n1 = "vddio"
n2 = "vddio"
VDDIO = "vddio"
VSS = "ground"

[[group]]
name = "nmos"
row = "bottom"
ring = "nmos"
supply = "VSS"
devices = ["XMN2", "XMN1", "XMN4", "XMN3"]

[[group]]
name = "pmos"
row = "top"
ring = "pmos"
supply = "VDDIO"
devices = ["XMP2", "XMP1", "XMP4", "XMP3"]
