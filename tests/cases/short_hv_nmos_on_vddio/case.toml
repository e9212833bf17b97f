expect = "XMN4 l 0.59 um is shorter than 0.6 um on a VDDIO-domain net"
