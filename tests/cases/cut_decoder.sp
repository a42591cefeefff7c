* Four rows on one column, with the row decoder and word-line drivers of port 0

.SUBCKT sky130_fd_bd_sram__openram_dp_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND
X0 Q WL1 BL1 GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X4 Q_bar WL1 BR1 GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X3 BL0 WL0 Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X7 BR0 WL0 Q_bar GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X9 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
X5 GND Q Q_bar GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X8 VDD Q Q_bar VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
.ENDS

.SUBCKT pinv A Z vdd gnd
Xpinv_pmos Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Xpinv_nmos Z A gnd gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ENDS

.SUBCKT pnand2 A B Z vdd gnd
Xpmos1 Z A vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Xpmos2 Z B vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
Xnmos1 Z A mid gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
Xnmos2 mid B gnd gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ENDS

.SUBCKT and2 A B Z vdd gnd
Xnand A B zb_int vdd gnd pnand2
Xinv zb_int Z vdd gnd pinv
.ENDS

.SUBCKT row_decoder addr_0 addr_1 decode_0 decode_1 decode_2 decode_3 vdd gnd
Xpre_inv_0 addr_0 inbar_0 vdd gnd pinv
Xpre_inv_1 addr_1 inbar_1 vdd gnd pinv
Xdec_and_0 inbar_0 inbar_1 decode_0 vdd gnd and2
Xdec_and_1 addr_0 inbar_1 decode_1 vdd gnd and2
Xdec_and_2 inbar_0 addr_1 decode_2 vdd gnd and2
Xdec_and_3 addr_0 addr_1 decode_3 vdd gnd and2
.ENDS

.SUBCKT wordline_driver_array in_0 in_1 in_2 in_3 wl_0 wl_1 wl_2 wl_3 en vdd gnd
Xwl_driver_and0 in_0 en wl_0 vdd gnd and2
Xwl_driver_and1 in_1 en wl_1 vdd gnd and2
Xwl_driver_and2 in_2 en wl_2 vdd gnd and2
Xwl_driver_and3 in_3 en wl_3 vdd gnd and2
.ENDS

.SUBCKT port_address addr_0 addr_1 wl_en wl_0 wl_1 wl_2 wl_3 vdd gnd
Xrow_decoder addr_0 addr_1 dec_out_0 dec_out_1 dec_out_2 dec_out_3 vdd gnd row_decoder
Xwordline_driver dec_out_0 dec_out_1 dec_out_2 dec_out_3 wl_0 wl_1 wl_2 wl_3 wl_en vdd gnd wordline_driver_array
.ENDS

.SUBCKT bank addr_1 addr_2 wl_en0 vdd gnd
Xport_address0 addr_1 addr_2 wl_en0 wl_0_0 wl_0_1 wl_0_2 wl_0_3 vdd gnd port_address
Xbit_r0_c0 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_0 wl_1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r1_c0 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_1 wl_1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r2_c0 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_2 wl_1_2 vdd gnd sky130_fd_bd_sram__openram_dp_cell
Xbit_r3_c0 bl_0_0 br_0_0 bl_1_0 br_1_0 wl_0_3 wl_1_3 vdd gnd sky130_fd_bd_sram__openram_dp_cell
.ENDS

.SUBCKT toy_decoder a0[1] a0[2] wl_en0 vccd1 vssd1
Xbank0 a0[1] a0[2] wl_en0 vccd1 vssd1 bank
.ENDS
