kind = "protection"

[ports]
PAD = { track = "pad", edges = ["bottom"] }
Y = { track = "pad", edges = ["top"] }
VSS = { strap = "VSS" }

[nets]
PAD = "vddio"
Y = "vddio"
VSS = "ground"

[[group]]
name = "clamp"
row = "top"
ring = "nmos"
supply = "VSS"
devices = ["XMN1"]

[[resistor]]
name = "isolation"
row = "bottom"
devices = ["XR1"]
