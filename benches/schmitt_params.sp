* sg13g2 ${flavour} device parameters for the schmitt hand formulas
.lib cornerMOS${flavour}.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

vg gn 0 0
eg gp 0 gn 0 -1
vbn bn 0 0
vbp bp 0 0

vin1 gn dn1 0
xn1 dn1 dn1 0 bn ${nmos} w=${wn1}u l=${ln1}u ng=1 m=1
vin3 gn dn3 0
xn3 dn3 dn3 0 bn ${nmos} w=${wn3}u l=${ln3}u ng=1 m=1

vip1 dp1 gp 0
xp1 dp1 dp1 0 bp ${pmos} w=${wp1}u l=${lp1}u ng=1 m=1
vip3 dp3 gp 0
xp3 dp3 dp3 0 bp ${pmos} w=${wp3}u l=${lp3}u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach vsb ${vsb_list}
  alter vbn dc = -$$vsb
  alter vbp dc = $$vsb
  dc vg 0 ${supply} 0.005
  let n1 = i(vin1)
  let n3 = i(vin3)
  let p1 = i(vip1)
  let p3 = i(vip3)
  wrdata sweep_$$vsb n1 n3 p1 p3
end
.endc
.end
