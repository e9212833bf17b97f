expect = "unknown model 'sg13_hv_nfet'"
