.subckt maeref_pnp_array e1 e2 e3 vss
* 5x5 common-centroid array of W3p40L3p40 units (pins c b e), rows 0 to 4
* one unit for q1 at the centre, eight for q2 around it
* q3 sits at the middle of row 0, every other ring place is a dummy

* ring, row 0
xd00 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd01 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd03 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd04 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 1
xd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 2
xd20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd24 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 3
xd30 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_31 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_32 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_33 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd34 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* row 4
xd40 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd41 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd42 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd43 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xd44 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends maeref_pnp_array
