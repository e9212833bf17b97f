expect = "XMP4 l 0.49 um is shorter than 0.5 um on a VDDIO-domain net"
