* anp_secprot isolation resistor, rppd w 1 um l 2 um at the resistor corners

* each corner's library is read inside its own wrapper, so that its sheet
* resistance parameters stay local and the three corners share one run
.subckt rppd_typ pad y vss
.lib cornerRES.lib res_typ
XR pad y vss rppd w=1u l=2u
.ends

.subckt rppd_bcs pad y vss
.lib cornerRES.lib res_bcs
XR pad y vss rppd w=1u l=2u
.ends

.subckt rppd_wcs pad y vss
.lib cornerRES.lib res_wcs
XR pad y vss rppd w=1u l=2u
.ends

XTYP pad_typ 0 0 rppd_typ
XBCS pad_bcs 0 0 rppd_bcs
XWCS pad_wcs 0 0 rppd_wcs

ITYP 0 pad_typ dc 1m
IBCS 0 pad_bcs dc 1m
IWCS 0 pad_wcs dc 1m

.control
* ngspice starts two openmp threads and ignores OMP_NUM_THREADS
set num_threads=1

foreach t -40 27 125
  option temp=$t
  op
  echo "temp $t C, ohm at 1 mA"
  print v(pad_typ)/1m v(pad_bcs)/1m v(pad_wcs)/1m
end
.endc

.end
