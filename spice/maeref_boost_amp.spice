.subckt maeref_boost_amp vdda vss inp inn out vbn vbp vcn vcp en

* enable inverter, minimum size for three gates
xinvp en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply switch for the fold sources, wide to keep its drop under 2 mV
xsupply supply_switched en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 1 uA from vbn with a vcn cascode
xtail tail_unit vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailc tail_cascode vcn tail_unit vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailsw tail en tail_cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 0.5 uA each in weak inversion, area for offset
xinp fold_p inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn fold_n inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold sources, 1 uA each from vbp
xsrcp fold_p vbp supply_switched vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn fold_n vbp supply_switched vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes, 0.5 uA each
* wide for a low Vsg, so the fold nodes stay about 0.4 V below vdda and the fold sources saturated
xcasp mirror vcp fold_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn out vcp fold_n vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded nmos mirror load, 0.5 uA each
* wide cascodes put load_p and load_n near 0.4 V, long bottom devices for output resistance and matching
xloadcp mirror vcn load_p vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadcn out vcn load_n vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp load_p mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadn load_n mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pull-down when disabled
xpulldown out en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, 1 pF
* the cap returns to vdda so the cascode gate follows supply steps at high frequency
xcomp out vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends maeref_boost_amp
