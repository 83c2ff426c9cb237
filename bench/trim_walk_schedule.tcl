# trim walk: code 1000 until the first step, then one code up every hold time to 0111 and back down
set walk_first_edge 150e-6
set walk_hold 60e-6
set walk_edge 100e-9

# offset codes 0 to 15 and back, where the pin code is the offset code xor 1000
set walk_offsets {}
for {set k 0} {$k <= 30} {incr k} {
    lappend walk_offsets [expr {15 - abs(15 - $k)}]
}
