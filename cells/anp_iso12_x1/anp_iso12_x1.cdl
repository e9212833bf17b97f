* anp_iso12_x1
.SUBCKT anp_iso12_x1 A ISO Y VDD VSS
*.PININFO A:I ISO:I Y:O VDD:B VSS:B
XMP1 p1 ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 n1 A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP3 p2 ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP4 Y n1 p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n1 ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 Y ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
