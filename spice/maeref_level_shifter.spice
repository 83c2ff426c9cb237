.subckt maeref_level_shifter vccd vdda vss vccd_ok in out out_b
* input inverter on vccd
xin_p in_b in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch on vdda
* pull-downs 4/0.5 against 0.42/2 loads, so a 1.62 V gate still flips the latch at ss, -40 C
* a diffusion shared by two devices counts half on each
xpu_out out out_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpu_out_b out_b out vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpd_out out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xpd_out_b out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=0.58 pd=8.58 ps=4.29

* forced off while vccd is missing
* with vccd absent both pull-downs are off and the latch could settle either way, so out is held low
xok_p ok_b vccd_ok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_n ok_b vccd_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xforce out ok_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
.ends maeref_level_shifter
