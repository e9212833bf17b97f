* anp_schmitt12_x1
.SUBCKT anp_schmitt12_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMP1 n1 A VDD VDD sg13_lv_pmos w=2.4u l=0.3u ng=1 m=1
XMP2 X A n1 VDD sg13_lv_pmos w=2.4u l=0.3u ng=1 m=1
XMP3 VSS X n1 VDD sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1
XMP4 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 n2 A VSS VSS sg13_lv_nmos w=0.575u l=0.3u ng=1 m=1
XMN2 X A n2 VSS sg13_lv_nmos w=0.575u l=0.3u ng=1 m=1
XMN3 VDD X n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN4 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
