maeref trim walk, code stepped from 1000 to 0111 and back one code at a time

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
ven en_drive 0 pwl(0 0 2u 0 2.01u {vccd})

* the walk drives the trim pins itself, so the shared pin drive is written out here
.include $ROOT/bench/trim_walk_drive.spice
ren en_drive en 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
vload vload 0 3.3
xload vref vload 0 vref_load

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref

.tran 20n 1950u

.control
save v(vref)
run
set wr_singlescale
set wr_vecnames
wrdata trim_walk.dat v(vref)
.endc
.end
