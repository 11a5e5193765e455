v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 0 {name=M1 L=\{l_m1\} W=\{w_m1\} nf=\{nf_m1\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 -370 0 1 {name=l2 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1060 -400 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -400 0 0 {name=l4 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 260 -150 0 0 {name=M2 L=\{l_m2\} W=\{w_m2\} nf=\{nf_m2\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -180 0 1 {name=l5 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 280 -120 0 1 {name=l6 sig_type=std_logic lab=va}
C {lab_pin.sym} 280 -150 0 1 {name=l7 sig_type=std_logic lab=VSNS}
C {lab_pin.sym} 240 -150 0 0 {name=l8 sig_type=std_logic lab=vset}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MR L=\{l_mr\} W=\{w_mr\} nf=\{nf_mr\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=vset}
C {lab_pin.sym} 20 -150 0 1 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 -150 0 0 {name=l12 sig_type=std_logic lab=vset}
C {sky130_fd_pr/nfet_01v8.sym} 520 -150 0 0 {name=M3 L=\{l_m3\} W=\{w_m3\} nf=\{nf_m3\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -180 0 1 {name=l13 sig_type=std_logic lab=vg}
C {lab_pin.sym} 540 -120 0 1 {name=l14 sig_type=std_logic lab=va}
C {lab_pin.sym} 540 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -150 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB1 L=\{l_mb1\} W=\{w_mb1\} nf=\{nf_mb1\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 130 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MB2 L=\{l_mb2\} W=\{w_mb2\} nf=\{nf_mb2\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l21 sig_type=std_logic lab=va}
C {lab_pin.sym} 280 130 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 100 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=MB3 L=\{l_mb3\} W=\{w_mb3\} nf=\{nf_mb3\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l25 sig_type=std_logic lab=vg}
C {lab_pin.sym} 540 130 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 100 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=MB4 L=\{l_mb4\} W=\{w_mb4\} nf=\{nf_mb4\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 130 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=MB5 L=\{l_mb5\} W=\{w_mb5\} nf=\{nf_mb5\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l33 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1060 130 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MB11 L=\{l_mb11\} W=\{w_mb11\} nf=\{nf_mb11\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1320 130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 100 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB6 L=\{l_mb6\} W=\{w_mb6\} nf=\{nf_mb6\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l41 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -370 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -400 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 260 -400 0 0 {name=MB7 L=\{l_mb7\} W=\{w_mb7\} nf=\{nf_mb7\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -430 0 1 {name=l45 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -370 0 1 {name=l46 sig_type=std_logic lab=vg}
C {lab_pin.sym} 280 -400 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 240 -400 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=MB8 L=\{l_mb8\} W=\{w_mb8\} nf=\{nf_mb8\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l49 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 -370 0 1 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 540 -400 0 1 {name=l51 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 500 -400 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -150 0 0 {name=MB9 L=\{l_mb9\} W=\{w_mb9\} nf=\{nf_mb9\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 1 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1060 -120 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -150 0 0 {name=l56 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 780 -150 0 0 {name=MB10 L=\{l_mb10\} W=\{w_mb10\} nf=\{nf_mb10\} mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 -120 0 1 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 -150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -150 0 0 {name=l60 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1300 -400 0 0 {name=Rc L=\{l_rc\} model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1300 -370 0 1 {name=l62 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1280 -400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -150 0 0 {name=Cc W=\{w_cc\} L=\{l_cc\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 1 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1300 -120 0 1 {name=l65 sig_type=std_logic lab=vc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -150 0 0 {name=Ca W=\{w_ca\} L=\{l_ca\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 -180 0 1 {name=l66 sig_type=std_logic lab=va}
C {lab_pin.sym} 1560 -120 0 1 {name=l67 sig_type=std_logic lab=vc}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VIN sim_pinnumber=1}
C {opin.sym} -300 -320 0 0 {name=p2 lab=VOUT sim_pinnumber=2}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=VSNS sim_pinnumber=3}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=IBIAS sim_pinnumber=5}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=VSS sim_pinnumber=6}
T {ldo_analog_rail, static biasing: cascoded FVF core, replica, bias mirrors and Miller Rc-Cc to vg and va} -300 -540 0 0 0.5 0.5 {}
T {Generated by make_schematic.py in this folder from the devices and pins of sizes.toml} -300 -500 0 0 0.3 0.3 {}
