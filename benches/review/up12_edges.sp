* anp_up12_x1 switching margin, both output edges, drawn and weakened loads

.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss

.param vdd_level=1.08 vddio_level=3.6 pd_scale=0.8

* pull-down drains sit on vddio nets, hence l 0.6u
.subckt up12 a y vdd vddio vss wload=0.5u lload=0.5u
XIN_N in_b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XIN_P in_b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

XPD_A n1 a vss vss sg13_hv_nmos w={2u*pd_scale} l=0.6u ng=1 m=1
XPD_B n2 in_b vss vss sg13_hv_nmos w={2u*pd_scale} l=0.6u ng=1 m=1
XLD_A n1 n2 vddio vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1
XLD_B n2 n1 vddio vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1

XOUT_N y n1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XOUT_P y n1 vddio vddio sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends

VVDD vdd 0 {vdd_level}
VVDDIO vddio 0 {vddio_level}
VA a 0 pulse(0 {vdd_level} 20n 100p 100p 20n 40n)

XDRAWN a y_drawn vdd vddio 0 up12 wload=0.5u lload=0.5u
XWEAK a y_weak vdd vddio 0 up12 wload=0.3u lload=1u
XWEAKER a y_weaker vdd vddio 0 up12 wload=0.3u lload=4u
CDRAWN y_drawn 0 20f
CWEAK y_weak 0 20f
CWEAKER y_weaker 0 20f

.control
* ngspice starts two openmp threads and ignores OMP_NUM_THREADS
set num_threads=1

foreach t -40 125
  option temp=$t
  tran 5p 60n
  echo "ss, $t C, VDD 1.08 V, VDDIO 3.6 V, pull-downs at 0.8"

  * output before each edge
  meas tran drawn_before_rise find v(y_drawn) at=19.9n
  meas tran drawn_before_fall find v(y_drawn) at=40n
  meas tran drawn_n1_before_fall find v(xdrawn.n1) at=40n
  meas tran weak_before_rise find v(y_weak) at=19.9n
  meas tran weak_before_fall find v(y_weak) at=40n
  meas tran weaker_before_rise find v(y_weaker) at=19.9n
  meas tran weaker_before_fall find v(y_weaker) at=40n

  * A at 50 % to Y at 90 % or 10 % of VDDIO
  meas tran rise_drawn trig v(a) val=0.54 rise=1 targ v(y_drawn) val=3.24 rise=1
  meas tran fall_drawn trig v(a) val=0.54 fall=1 targ v(y_drawn) val=0.36 fall=1
  meas tran rise_weak trig v(a) val=0.54 rise=1 targ v(y_weak) val=3.24 rise=1
  meas tran fall_weak trig v(a) val=0.54 fall=1 targ v(y_weak) val=0.36 fall=1
  meas tran rise_weaker trig v(a) val=0.54 rise=1 targ v(y_weaker) val=3.24 rise=1
  meas tran fall_weaker trig v(a) val=0.54 fall=1 targ v(y_weaker) val=0.36 fall=1
end
.endc

.end
