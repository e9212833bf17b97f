* anp_pulldown33
.SUBCKT anp_pulldown33 A VDDIO VSS
*.PININFO A:O VDDIO:B VSS:B
XMN1 A VDDIO VSS VSS sg13_hv_nmos w=0.5u l=4.8u ng=1 m=1
.ENDS
