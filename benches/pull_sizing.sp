* ${cell} pad current at 0 V and at vddio, ${corner} ${temp} C, vddio ${vddio} V
${header}
.include ${netlist}

vddio vddio 0 ${vddio}
vss vss 0 0
va a 0 0
xdut ${pins} ${cell}

* the cell's device alone at |vds| = vddio, |vgs| set by vov
vov ov 0 0
efit gfit ${source} ov 0 ${sign}
vfit dfit 0 ${drain}
xfit dfit gfit ${source} ${source} ${model} w=${w}u l=${l}u ng=${fingers} m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc va 0 ${vddio} ${vddio}
let ia = -i(va)
wrdata ${pad} ia
dc vov ${low} ${high} ${step}
let id = abs(i(vfit))
wrdata ${fit} id
.endc
.end
