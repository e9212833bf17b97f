cell = "anp_secprot"
expect = "XR1 l 4.002 um cannot be built (at least 0.5 um on the 0.005 um grid)"
