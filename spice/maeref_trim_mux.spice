.subckt maeref_trim_mux vdda vss en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vref
* binary pass tree, tap index = code xor 1000, so sel3 low picks the upper eight taps
* 2/1 switches: no dc current flows, so only leakage and the 5 pF settling set the size
* each pair of switches shares its output diffusion, and the clamp and inverter share their vss

* level 0, sel0
xs0_0 tap0 sel0_b n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_1 tap1 sel0 n0_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_2 tap2 sel0_b n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_3 tap3 sel0 n0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_4 tap4 sel0_b n0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_5 tap5 sel0 n0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_6 tap6 sel0_b n0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_7 tap7 sel0 n0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_8 tap8 sel0_b n0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_9 tap9 sel0 n0_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_10 tap10 sel0_b n0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_11 tap11 sel0 n0_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_12 tap12 sel0_b n0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_13 tap13 sel0 n0_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_14 tap14 sel0_b n0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs0_15 tap15 sel0 n0_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* level 1, sel1
xs1_0 n0_0 sel1_b n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_1 n0_1 sel1 n1_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_2 n0_2 sel1_b n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_3 n0_3 sel1 n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_4 n0_4 sel1_b n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_5 n0_5 sel1 n1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_6 n0_6 sel1_b n1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs1_7 n0_7 sel1 n1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* level 2, sel2
xs2_0 n1_0 sel2_b n2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs2_1 n1_1 sel2 n2_0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs2_2 n1_2 sel2_b n2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs2_3 n1_3 sel2 n2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* level 3, sel3 inverted
xs3_0 n2_0 sel3 vref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xs3_1 n2_1 sel3_b vref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29

* vref to vss while disabled
xinv_p en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xclamp vref en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

.ends maeref_trim_mux
