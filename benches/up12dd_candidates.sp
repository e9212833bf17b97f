* anp_up12dd_x1 candidates, differential drive with and without assist devices
* included by up12dd_candidates.py, which sets pd_scale, the pull-down width as a fraction of drawn

* two lv inverters on VDD, so both pull-downs take full-swing gates
.subckt dd_input a in in_b vdd vss wp=2u wn=1u
XIN1_P in_b a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XIN1_N in_b a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XIN2_P in in_b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XIN2_N in in_b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* hv output inverter from n1, so Y = A
.subckt dd_output n1 y vddio vss
XOUT_P y n1 vddio vddio sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XOUT_N y n1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* plain: the latch of anp_up12_x1 with full-swing gates on both pull-downs
.subckt plain a y vdd vddio vss
XDRIVE a in in_b vdd vss dd_input
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* printed: the lesson's scheme B assist devices, each pulling down the node its gate leaves high
.subckt printed a y vdd vddio vss
XDRIVE a in in_b vdd vss dd_input
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XAS1 n1 in_b vss vss sg13_hv_nmos w=1.25u l=0.6u ng=1 m=1
XAS2 n2 in vss vss sg13_hv_nmos w=1.25u l=0.6u ng=1 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* gated: an hv PMOS above each load, gated by the signal that turns that node's pull-down on, so the
* load is weakened only while its pull-down is on
.subckt gated a y vdd vddio vss wgate=0.8u wload=0.4u lload=0.5u
XDRIVE a in in_b vdd vss dd_input
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XGT1 p1 in vddio vddio sg13_hv_pmos w={wgate} l=0.5u ng=1 m=1
XGT2 p2 in_b vddio vddio sg13_hv_pmos w={wgate} l=0.5u ng=1 m=1
XLD1 n1 n2 p1 vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1
XLD2 n2 n1 p2 vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* follower: an hv NMOS from VDD onto each node, gated by the signal that releases that node, so the
* node starts to rise and its load's partner turns down before the latch flips
.subckt follower a y vdd vddio vss wfollow=1u
XDRIVE a in in_b vdd vss dd_input
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XFW1 vdd in_b n1 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XFW2 vdd in n2 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* both: gated loads and followers
.subckt both a y vdd vddio vss wgate=0.8u wload=0.4u lload=0.5u wfollow=1u
XDRIVE a in in_b vdd vss dd_input
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XGT1 p1 in vddio vddio sg13_hv_pmos w={wgate} l=0.5u ng=1 m=1
XGT2 p2 in_b vddio vddio sg13_hv_pmos w={wgate} l=0.5u ng=1 m=1
XLD1 n1 n2 p1 vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1
XLD2 n2 n1 p2 vddio sg13_hv_pmos w={wload} l={lload} ng=1 m=1
XFW1 vdd in_b n1 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XFW2 vdd in n2 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* held: weak hv NMOS gated by the latch nodes, which hold n1 and n2 and the pull-down gates in and in_b
* at ground once VDD is off, where each would otherwise be left undriven and coupled below ground
.subckt held a y vdd vddio vss wp=4u wlatch=0.3u llatch=0.6u winput=0.3u linput=1u
XDRIVE a in in_b vdd vss dd_input wp={wp}
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XKP1 n1 n2 vss vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP2 n2 n1 vss vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP3 in_b n2 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XKP4 in n1 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* held and follower
.subckt held_follower a y vdd vddio vss wp=4u wlatch=0.3u llatch=0.6u winput=0.3u linput=1u wfollow=0.5u
XDRIVE a in in_b vdd vss dd_input wp={wp}
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XFW1 vdd in_b n1 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XFW2 vdd in n2 vss sg13_hv_nmos w={wfollow} l=0.6u ng=1 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XKP1 n1 n2 vss vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP2 n2 n1 vss vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP3 in_b n2 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XKP4 in n1 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends

* crossed: the holding devices of n1 and n2 return to in_b and in instead of ground, so that while the
* latch has not flipped they lift the released node toward VDD, and once it has they hold it at the
* input that is low
.subckt crossed a y vdd vddio vss wp=4u wlatch=0.6u llatch=0.6u winput=0.3u linput=1u
XDRIVE a in in_b vdd vss dd_input wp={wp}
XPD1 n1 in vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XPD2 n2 in_b vss vss sg13_hv_nmos w={5e-6*pd_scale} l=0.6u ng=2 m=1
XLD1 n1 n2 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XLD2 n2 n1 vddio vddio sg13_hv_pmos w=0.4u l=0.7u ng=1 m=1
XKP1 n1 n2 in_b vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP2 n2 n1 in vss sg13_hv_nmos w={wlatch} l={llatch} ng=1 m=1
XKP3 in_b n2 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XKP4 in n1 vss vss sg13_hv_nmos w={winput} l={linput} ng=1 m=1
XBUF n1 y vddio vss dd_output
.ends
