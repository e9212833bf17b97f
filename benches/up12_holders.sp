* anp_up12_x1 candidates with and without holding devices
* a template: up12_holders.py fills in the sizes in microns and the holder lines, and writes one netlist a
* candidate, which the project's margin, static, stress and VDD-off benches read as they read the cell
.SUBCKT anp_up12_x1 A Y VDDIO VDD VSS
*.PININFO A:I Y:O VDDIO:B VDD:B VSS:B
XMP1 in_b A VDD VDD sg13_lv_pmos w=${wp}u l=0.13u ng=1 m=1
XMP2 n1 n2 VDDIO VDDIO sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XMP3 n2 n1 VDDIO VDDIO sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XMP4 Y n1 VDDIO VDDIO sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
XMN1 in_b A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMN2 n1 A VSS VSS sg13_hv_nmos w=5.0u l=0.6u ng=2 m=1
XMN3 n2 in_b VSS VSS sg13_hv_nmos w=5.0u l=0.6u ng=2 m=1
XMN4 Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
${holders}
.ENDS
