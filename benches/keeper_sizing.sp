* anp_keeper33 hold devices at ${corner} ${temp} C, vddio ${vddio} V
.lib cornerMOShv.lib mos_${corner}
.temp ${temp}

vddio vddio 0 ${vddio}

* vds = vgs sweep for the square law
vg gn 0 0
eg gp 0 gn 0 -1
vmn gn dn 0
xn dn dn 0 0 sg13_hv_nmos w=${wn}u l=${ln}u ng=${ngn} m=1
vmp dp gp 0
xp dp dp 0 0 sg13_hv_pmos w=${wp}u l=${lp}u ng=${ngp} m=1

* xmn2 with s_b at vddio
vsink bsink 0 ${vil}
vmsink bsink dsink 0
xsink dsink vddio 0 0 sg13_hv_nmos w=${wn}u l=${ln}u ng=${ngn} m=1
vrise brise 0 ${vih}
vmrise brise drise 0
xrise drise vddio 0 0 sg13_hv_nmos w=${wn}u l=${ln}u ng=${ngn} m=1

* xmp2 with s_b at ground
vsource bsource 0 ${vih}
vmsource dsource bsource 0
xsource dsource 0 vddio vddio sg13_hv_pmos w=${wp}u l=${lp}u ng=${ngp} m=1
vfall bfall 0 ${vil}
vmfall dfall bfall 0
xfall dfall 0 vddio vddio sg13_hv_pmos w=${wp}u l=${lp}u ng=${ngp} m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let sink = i(vmsink)
let source = i(vmsource)
let rise = i(vmrise)
let fall = i(vmfall)
wrdata ${operating} sink source rise fall
dc vg 0 ${vddio} 0.005
let n = i(vmn)
let p = i(vmp)
wrdata ${sweep} n p
.endc
.end
