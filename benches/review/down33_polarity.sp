* anp_down33_x1 polarity, bare 6T trigger front stage against one with an added hv inverter

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt

* six-transistor hv schmitt trigger, inverting
.subckt schmitt33 a y vddio vss
XMN1 y a nx vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMN2 nx a vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMN3 vddio y nx vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP1 y a px vddio sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP2 px a vddio vddio sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMP3 vss y px vddio sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends

.subckt inv33 a y vddio vss
XMN y a vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMP y a vddio vddio sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends

* hv gate on a 3.3 V input, drain and source on vdd
.subckt invhv12 a y vdd vss
XMN y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends

.subckt invlv12 a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

VVDDIO vddio 0 3.3
VVDD vdd 0 1.2
VA a 0 0

* three stages as specified
XT3 a s3 vddio 0 schmitt33
XH3 s3 h3 vdd 0 invhv12
XL3 h3 y3 vdd 0 invlv12

* four stages, hv inverter on vddio after the trigger
XT4 a s4 vddio 0 schmitt33
XI4 s4 i4 vddio 0 inv33
XH4 i4 h4 vdd 0 invhv12
XL4 h4 y4 vdd 0 invlv12

.control
* ngspice starts two openmp threads and ignores OMP_NUM_THREADS
set num_threads=1

option temp=27
foreach level 0 3.3
  alter VA dc=$level
  op
  echo "A = $level V"
  print v(s3) v(h3) v(y3)
  print v(s4) v(i4) v(h4) v(y4)
end
.endc

.end
