cell = "anp_secprot"
expect = "XR1 w 0.45 um cannot be built (at least 0.5 um on the 0.005 um grid)"
