.subckt maeref_bias vdda vss en vbn vbp vcn vcp vxref bias_sense
* enable inverter
xinv_p en_b en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xinv_n en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier, 1 uA a branch
* the diode is the w=2 l=4 unit that the amplifiers copy, the ratio side is four of them for k=4
* a source that the layout shares with a neighbour carries half the diffusion, as for the ratio units in pairs
xdiode bias_sense bias_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xratio_a vbp bias_sense degen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xratio_b vbp bias_sense degen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xratio_c vbp bias_sense degen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
xratio_d vbp bias_sense degen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29
* w=4 l=4 is the vbp unit
xmirror bias_sense vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=0.58 pd=8.58 ps=4.29
xload vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=0.58 pd=8.58 ps=4.29

* degeneration, two 47 kohm units
* k=4 leaves about 90 mV across it at 1 uA
xdegen_1 degen degen_1 vss sky130_fd_pr__res_high_po_0p69 l=94
xdegen_2 degen_1 vss vss sky130_fd_pr__res_high_po_0p69 l=94

* vbn, 0.5 uA
* l=7.5 on the source trims the w=2 l=4 copy on vbn to the current of the diode
xvbn_source vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=7.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbn_diode vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.29 pd=4.58 ps=2.29

* vcn, 0.5 uA
* w=0.5 l=12 puts the diode about 0.3 V above a w=2 l=4 unit
xvcn_source vcn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvcn_diode vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vxref and vcp, 0.5 uA
* 22 units (1.03 Mohm) put vxref about 0.47 V below vdda, rising with temperature like the mirror's saturation voltage
* the diode runs at the density of a w=4 l=1 cascode at 1 uA and with the same body bias, so a vbp source under that cascode keeps the vxref drop
xvcp_sink vcp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.29 pd=4.58 ps=2.29
xvcp_diode vcp vcp vxref vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxref_1 vdda xref_1 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_2 xref_1 xref_2 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_3 xref_2 xref_3 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_4 xref_3 xref_4 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_5 xref_4 xref_5 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_6 xref_5 xref_6 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_7 xref_6 xref_7 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_8 xref_7 xref_8 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_9 xref_8 xref_9 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_10 xref_9 xref_10 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_11 xref_10 xref_11 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_12 xref_11 xref_12 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_13 xref_12 xref_13 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_14 xref_13 xref_14 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_15 xref_14 xref_15 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_16 xref_15 xref_16 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_17 xref_16 xref_17 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_18 xref_17 xref_18 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_19 xref_18 xref_19 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_20 xref_19 xref_20 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_21 xref_20 xref_21 vss sky130_fd_pr__res_high_po_0p69 l=94
xxref_22 xref_21 vxref vss sky130_fd_pr__res_high_po_0p69 l=94

* off state
xoff_sense bias_sense en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xoff_vbn vbn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xoff_vcn vcn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbp vbp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
xoff_vcp vcp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends maeref_bias
