* anp_down33_x1
.SUBCKT anp_down33_x1 A Y VDDIO VDD VSS
*.PININFO A:I Y:O VDDIO:B VDD:B VSS:B
XMP1 n1 A VDDIO VDDIO sg13_hv_pmos w=3.0u l=0.5u ng=1 m=1
XMP2 X A n1 VDDIO sg13_hv_pmos w=3.0u l=0.5u ng=1 m=1
XMP3 VSS X n1 VDDIO sg13_hv_pmos w=1.6u l=0.5u ng=1 m=1
XMP4 B X VDDIO VDDIO sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
XMP5 C B VDD VDD sg13_hv_pmos w=8.0u l=0.5u ng=4 m=1
XMP6 Y C VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 m=1
XMN1 n2 A VSS VSS sg13_hv_nmos w=3.0u l=0.6u ng=1 m=1
XMN2 X A n2 VSS sg13_hv_nmos w=3.0u l=0.6u ng=1 m=1
XMN3 VDDIO X n2 VSS sg13_hv_nmos w=0.85u l=0.6u ng=1 m=1
XMN4 B X VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
XMN5 C B VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
XMN6 Y B VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=4 m=1
.ENDS
