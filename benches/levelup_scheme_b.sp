* levelup scheme b, differential drive with assist devices, on the kit's devices
* circuit printed in the course lesson "12 - Unidirectional level shifting", section 4,
* "SPICE simulation: comparison of unidirectional converters"
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27

vvdd vdd 0 1.2
vvddio vddio 0 3.3

* the pwl drives the transient and the dc value drives the operating points
vin in 0 dc 0 pwl 0 0 50n 0 50.01n 1.2 100n 1.2 100.01n 0 150n 0

* the printed widths are kept, and every device on n1b, n2b or out_b is thick oxide
* with its length raised to 0.6 um (nmos) or 0.5 um (pmos)

* differential drive
xn1b n1b in 0 0 sg13_hv_nmos w=8u l=0.6u ng=1 m=1
xp1b n1b n2b vddio vddio sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1
xn2b n2b in_b 0 0 sg13_hv_nmos w=8u l=0.6u ng=1 m=1
xp2b n2b n1b vddio vddio sg13_hv_pmos w=0.6u l=0.5u ng=1 m=1

* assist devices
xn1ab n1b in_b 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
xn2ab n2b in 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* output inverter
xp3b out_b n2b vddio vddio sg13_hv_pmos w=8u l=0.5u ng=1 m=1
xn3b out_b n2b 0 0 sg13_hv_nmos w=4u l=0.6u ng=1 m=1

* shared input inverter
xp_inb in_b in vdd vdd sg13_lv_pmos w=0.8u l=0.18u ng=1 m=1
xn_inb in_b in 0 0 sg13_lv_nmos w=0.4u l=0.18u ng=1 m=1

cload_b out_b 0 1p

.control
set num_threads=1

* transient, low 0 to 50 ns, high to 100 ns, low to 150 ns
tran 0.01n 150n

* held states at the end of the high hold and of the last low hold
foreach node n1b n2b out_b in_b in
  meas tran found_high_$node FIND v($node) AT=99n
  meas tran found_low_$node FIND v($node) AT=149n
  let tran_high_$node = found_high_$node
  let tran_low_$node = found_low_$node
  print tran_low_$node
  print tran_high_$node
end
meas tran found_high_current FIND i(vvddio) AT=99n
meas tran found_low_current FIND i(vvddio) AT=149n
let tran_low_vddio_current = -found_low_current
let tran_high_vddio_current = -found_high_current
print tran_low_vddio_current
print tran_high_vddio_current

* delays, in at half of VDD to out_b at half of VDDIO
meas tran found_rise TRIG v(in) VAL=0.6 RISE=1 TARG v(out_b) VAL=1.65 FALL=1
meas tran found_fall TRIG v(in) VAL=0.6 FALL=1 TARG v(out_b) VAL=1.65 RISE=1
let delay_in_rise = found_rise
let delay_in_fall = found_fall
print delay_in_rise
print delay_in_fall

* operating points of the two held states
op
foreach node n1b n2b out_b in_b in
  let op_low_$node = v($node)
  print op_low_$node
end
let op_low_vddio_current = -i(vvddio)
print op_low_vddio_current

alter vin dc = 1.2
op
foreach node n1b n2b out_b in_b in
  let op_high_$node = v($node)
  print op_high_$node
end
let op_high_vddio_current = -i(vvddio)
print op_high_vddio_current
.endc

.end
