* ${cell} dc thresholds, triangle ramp
${libraries}
.lib cornerRES.lib res_typ
.include ${netlist}
.temp ${temp}

${rail} ${rail} 0 ${supply}
vss vss 0 0
va a 0 pwl(0 0 10m ${supply} 20m 0)
xdut ${pins} ${cell}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* at 7 digits the time column repeats during an edge, and read_waves refuses a time that does not advance
option numdgt=12
tran 1u 20m 0 1u
wrdata ${sweep} ${probes}
.endc
.end
