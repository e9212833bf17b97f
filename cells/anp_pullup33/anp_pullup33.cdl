* anp_pullup33
.SUBCKT anp_pullup33 A VDDIO VSS
*.PININFO A:O VDDIO:B VSS:B
XMP1 A VSS VDDIO VDDIO sg13_hv_pmos w=2u l=4.9u ng=1 m=1
.ENDS
