* small cell library for the netlist converter tests
.subckt cell__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell__dff_1 CLK D VGND VNB VPB VPWR Q Q_N
X0 VGND CLK D VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q D Q_N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt cell__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt cell__tap_1 VGND VPWR
.ends
