expect = "thin-oxide XMN6 has its gate on B, a VDDIO-domain net"
cell = "anp_down33_x1"
