* leveldown compare, thresholds of ${cell} on a slow triangle ramp
.lib cornerMOShv.lib mos_${corner}
.lib cornerMOSlv.lib mos_${corner}
.lib cornerRES.lib res_${resistors}
.lib cornerDIO.lib dio_${corner}
.include ${netlist}
.temp ${temp}
.option method=gear

vvdd vdd 0 ${vdd}
vvddio vddio 0 ${vddio}
va a 0 pwl(0 ${low} ${bottom_end} ${low} ${top_start} ${high} ${top_end} ${high} ${bottom_start} ${low} ${stop} ${low})
cload y 0 ${load}
${instance}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran ${step} ${stop} 0 ${step}
wrdata ${waves} v(a) v(y)
.endc
.end
