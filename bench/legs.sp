maeref legs, the three leg currents at the operating point

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* each leg's current is its pnp's emitter current and the mirror drains are read from the first
* fingers' vds (ngspice gives a pmos vds as source minus drain), so device names need the schematic (--schematic)
.control
save v(vref)
+ @q.xdut.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
+ @q.xdut.xcore.xpnp.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
+ @m.xdut.xmirror.xmirror.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[vds]
+ @m.xdut.xmirror.xmirror.xm3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]
op
let leg_a = @q.xdut.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let leg_c = @q.xdut.xcore.xpnp.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let leg_a_ua = leg_a * 1e6
let leg_c_minus_a_na = (leg_c - leg_a) * 1e9
let x_c_minus_a_uv = (@m.xdut.xmirror.xmirror.xm1_1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xmirror.xmirror.xm3_1.msky130_fd_pr__pfet_g5v0d10v5[vds]) * 1e6
echo "leg_a_ua = $&leg_a_ua"
echo "leg_c_minus_a_na = $&leg_c_minus_a_na"
echo "x_c_minus_a_uv = $&x_c_minus_a_uv"
.endc
.end
