.subckt maeref_error_amp vdda vss inp inn out vbp vbn en

* enable inverter
xinvert_p en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias branch, 1 uA
* the cascode diodes, at the fold cascodes' current density, sit on a replica of the fold sinks with the same 0.5 V drop, so the fold nodes settle at that drop
xbias_source bias_top vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_switch vcn en_b bias_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two cascode units at twice the current
xcascode_diode_1 vcn vcn replica vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode_diode_2 vcn vcn replica vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nine units at 1 uA give the 0.5 V drop of six units at 1.5 uA
xreplica_1 replica replica_1 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_2 replica_1 replica_2 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_3 replica_2 replica_3 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_4 replica_3 replica_4 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_5 replica_4 replica_5 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_6 replica_5 replica_6 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_7 replica_6 replica_7 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_8 replica_7 replica_8 vss sky130_fd_pr__res_high_po_1p41 l=240
xreplica_9 replica_8 vss vss sky130_fd_pr__res_high_po_1p41 l=240
xvcn_off vcn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 2 uA
xtail_1 tail_source vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_2 tail_source vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_switch tail en_b tail_source vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, cross-quad
* 3000 um2 a side for offset, and l=20 keeps gm low enough for a 12.5 pf miller cap
xinput_p1 fold_p inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58
xinput_n1 fold_n inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58
xinput_n2 fold_n inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58
xinput_p2 fold_p inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=75 l=20 ad=21.75 as=21.75 pd=150.58 ps=150.58

* fold sinks, 1.5 uA each
* resistors, not transistors: at a 0.5 V drop their thermal noise current is about half that of the 480 um2 nfet they replace, with no flicker noise
* six 1.41 um units, 2000 um2 in all, match to about 0.05 %, about 45 uv at the input against the nfet's 390 uv
xsink_p_1 fold_p sink_p_1 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_p_2 sink_p_1 sink_p_2 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_p_3 sink_p_2 sink_p_3 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_p_4 sink_p_3 sink_p_4 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_p_5 sink_p_4 sink_p_5 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_p_6 sink_p_5 vss vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_1 fold_n sink_n_1 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_2 sink_n_1 sink_n_2 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_3 sink_n_2 sink_n_3 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_4 sink_n_3 sink_n_4 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_5 sink_n_4 sink_n_5 vss sky130_fd_pr__res_high_po_1p41 l=240
xsink_n_6 sink_n_5 vss vss sky130_fd_pr__res_high_po_1p41 l=240

* fold cascodes, 0.5 uA each
* with resistor sinks a cascode's vgs error moves its fold node; 400 um2 gives a vgs sigma near 0.4 mv, about 0.06 mv at the input
xcascode_p out1 vcn fold_p vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode_n mirror vcn fold_n vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load, each side two 200 um2 units in series
* the stack's gm of 2.8 us at 0.5 ua, a third of a single w40 l10, cuts its offset through the input pair; on the 1.6 pf of its gates its pole lies near 280 khz
xload_diode_1 load_d mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_diode_2 mirror mirror load_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_out_1 load_o mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_out_2 out1 mirror load_o vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage, 4 uA
* gm near 80 us puts the pole of the 9 pf load above 1 mhz
xdrive out out1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout_switch out en sink_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_sink sink_drain vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation, 12.5 pf for about 200 khz unity gain
* the 29 kohm zero resistor is above 1/gm of the drive, so the zero moves into the left half plane near 0.8 mhz
* the bottom plate goes on out, the low-impedance side
xzero out1 comp vss sky130_fd_pr__res_high_po_0p69 l=60
xmiller comp out sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* pull-ups when disabled
xout1_off out1 en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_off out en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends maeref_error_amp
