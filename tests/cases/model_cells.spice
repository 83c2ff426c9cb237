* two drawn leaves, as signoff writes them for a bench
* maeref_pnp_array, extracted by Magic
.subckt maeref_pnp_array e1 e2 e3 vss
X0 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends maeref_pnp_array
* maeref_resistors, extracted by Magic
.SUBCKT maeref_resistors r1_top r1_bottom string_top string_bottom tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
X0 r1_top r1_bottom vss sky130_fd_pr__res_high_po_2p85 l=12.2
.ends maeref_resistors
