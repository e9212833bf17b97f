expect = "XMN4 w 0.25 um in 1 fingers cannot be built"
