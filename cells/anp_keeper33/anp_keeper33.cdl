* anp_keeper33
.SUBCKT anp_keeper33 A S VDDIO VSS
*.PININFO A:O S:I VDDIO:B VSS:B
XMP1 s_b S VDDIO VDDIO sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP2 A s_b VDDIO VDDIO sg13_hv_pmos w=0.8u l=1.2u ng=1 m=1
XMN1 s_b S VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XMN2 A s_b VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
.ENDS
