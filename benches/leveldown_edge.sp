* leveldown compare, delays of ${cell} for one rising and one falling input edge
.lib cornerMOShv.lib mos_${corner}
.lib cornerMOSlv.lib mos_${corner}
.lib cornerRES.lib res_${resistors}
.lib cornerDIO.lib dio_${corner}
.include ${netlist}
.temp ${temp}
.option method=gear reltol=1e-4

vvdd vdd 0 ${vdd}
vvddio vddio 0 ${vddio}

* tanh edges, because a pwl corner is a breakpoint at which the kit's antenna
* diodes have stopped ngspice with a time step too small
ba a 0 v = ${low} + ${swing} / 2 * (tanh((time - ${rise}) / ${tau}) - tanh((time - ${fall}) / ${tau}))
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
