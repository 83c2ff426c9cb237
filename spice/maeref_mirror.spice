.subckt maeref_mirror vdda pgate cas_core cas_output x_a x_b x_c leg_a leg_b leg_c en
* m1 to m3, four 20/20 fingers each (1600 um2 a leg for 5 uA matching, Vov about 0.28 V)
* fingers pair up on shared drains as a b c c b a in the layout, so every finger is its own instance
xm1_1 x_a pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_1 x_b pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3_1 x_c pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_2 x_a pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_2 x_b pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3_2 x_c pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_3 x_a pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_3 x_b pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3_3 x_c pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1_4 x_a pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2_4 x_b pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3_4 x_c pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes, 20/4
* l=4 holds the impact ionization current, which flows into the legs and grows with vds, under 4 pA at -40 C
* (0.1 uA at l=2)
xmc1 leg_a cas_core x_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc2 leg_b cas_core x_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc3 leg_c cas_output x_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* off state
xmoff pgate en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends maeref_mirror
