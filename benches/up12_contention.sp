* anp_up12_x1 contention, one pull-down finger against one cross-coupled load

* slow NMOS and fast PMOS, the weakest pull-down against the strongest load
.lib cornerMOShv.lib mos_sf
.lib cornerMOSlv.lib mos_sf

.param vdd_level=1.08 vddio_level=3.6

* pull-down gate at VDD, load gate at ground, both drains at half of VDDIO
vgate_n gate_n 0 {vdd_level}
vdrain_n drain_n 0 {vddio_level/2}
xpd drain_n gate_n 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
vsupply supply 0 {vddio_level}
vdrain_p drain_p 0 {vddio_level/2}
xld drain_p 0 supply supply sg13_hv_pmos w=1u l=0.7u ng=1 m=1

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  op
  let pull_down_ua_per_um = -i(vdrain_n) * 1e6
  let load_ua_per_um = i(vdrain_p) * 1e6
  echo "sf, $t C, VDD 1.08 V, VDDIO 3.6 V, drains at 1.8 V"
  print pull_down_ua_per_um load_ua_per_um
end
.endc

.end
