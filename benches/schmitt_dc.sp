* anp_schmitt33_x1 dc thresholds, triangle ramp
.lib cornerMOShv.lib mos_${corner}
.lib cornerMOSlv.lib mos_${corner}
.lib cornerRES.lib res_typ
.include ${netlist}
.temp ${temp}

vddio vddio 0 ${vddio}
vss vss 0 0
va a 0 pwl(0 0 10m ${vddio} 20m 0)
xdut a y vddio vss anp_schmitt33_x1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1u 20m 0 1u
wrdata ${sweep} v(a) v(y) v(xdut.x) v(xdut.n1) v(xdut.n2)
.endc
.end
