.subckt maeref_vccd_detect vccd vdda vss vccd_ok
* ratioed inverter: a 4/1 nmos on vccd against a long pmos load that is always on
* the load is four 0.42/20 devices in series to keep the static current near 0.3 uA
xload1 l1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload2 l2 vss l1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload3 l3 vss l2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload4 sense vss l3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the nmos is drawn as two fingers on one shared drain
xsense sense vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output inverter on vdda
xout_p vccd_ok sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_n vccd_ok sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends maeref_vccd_detect
