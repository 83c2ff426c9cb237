.subckt maeref_startup vdda vss en pgate bias_sense leg_a leg_b
* enable inverter
xinv_p en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias kick
* six 0.42/20 in series make a reference of about 0.26 uA that needs no bias
* the inner links share their diffusion
* the replica carries about two thirds of the bias current, so the kick stops once the generator gives about 0.35 uA of its own
xkick_ref_1 kick_ref_1 en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xkick_ref_2 kick_ref_2 en_b kick_ref_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xkick_ref_3 kick_ref_3 en_b kick_ref_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xkick_ref_4 kick_ref_4 en_b kick_ref_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xkick_ref_5 kick_ref_5 en_b kick_ref_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xkick_ref_6 kick_sense en_b kick_ref_5 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xkick_replica kick_sense bias_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source follower into bias_sense, long so the kick stays in the uA range
xkick vdda kick_sense bias_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_off kick_sense en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror pull-down
* the replica is a fifth of a mirror finger against about 0.11 uA from the bias, so the pull-down lets go at about 1.5 uA of the 5 uA leg current
xpull_replica pull_sense pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_bias pull_sense bias_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_off pull_sense en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull-down is mirrored from a diode, not driven by an inverter, so the loop has two slow nodes and settles at the threshold instead of cycling
xpull_drive pull_gate pull_sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_diode pull_gate pull_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull pgate pull_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg discharge
* l=1 keeps the leakage into the legs in the tens of pA at 125 C
* the two clears share one source diffusion
xclear_a leg_a en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xclear_b leg_b en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

.ends maeref_startup
