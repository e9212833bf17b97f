* anp_secprot
.SUBCKT anp_secprot PAD Y VSS
*.PININFO PAD:I Y:O VSS:B
XR1 PAD Y VSS rppd w=2u l=4u
XMN1 Y VSS VSS VSS sg13_hv_nmos w=10u l=0.6u ng=4 m=1
.ENDS
