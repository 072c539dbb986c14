* cap_array: generated from xschem/cap_array.sch and xschem/cap_array.sym by
* scripts/netlist_cell.sh cap_array (xschem V3.4.7); do not edit, edit the schematic.
.subckt cap_array x0_t x0_b x1_t x1_b x2a_t x2a_b x2b_t x2b_b x3a_t x3a_b x3b_t x3b_b y0_t y0_b y1_t y1_b y2a_t y2a_b y2b_t y2b_b
+ y3a_t y3a_b y3b_t y3b_b a_t a_b b_t b_b c_t c_b d_t d_b e_t e_b dm_t dm_b vss
*.iopin x0_t
*.iopin x0_b
*.iopin x1_t
*.iopin x1_b
*.iopin x2a_t
*.iopin x2a_b
*.iopin x2b_t
*.iopin x2b_b
*.iopin x3a_t
*.iopin x3a_b
*.iopin x3b_t
*.iopin x3b_b
*.iopin y0_t
*.iopin y0_b
*.iopin y1_t
*.iopin y1_b
*.iopin y2a_t
*.iopin y2a_b
*.iopin y2b_t
*.iopin y2b_b
*.iopin y3a_t
*.iopin y3a_b
*.iopin y3b_t
*.iopin y3b_b
*.iopin a_t
*.iopin a_b
*.iopin b_t
*.iopin b_b
*.iopin c_t
*.iopin c_b
*.iopin d_t
*.iopin d_b
*.iopin e_t
*.iopin e_b
*.iopin dm_t
*.iopin dm_b
*.iopin vss
XCdum_r00c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c01 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c02 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c03 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c04 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c05 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c06 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c07 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c08 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c09 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c10 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c11 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c12 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c13 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c14 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c15 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c16 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c17 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c18 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c19 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r00c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r01c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r01c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r01c02 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r01c03 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r01c04 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r01c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r01c06 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r01c07 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r01c08 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r01c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r01c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r01c11 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r01c12 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r01c13 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r01c14 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r01c15 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r01c16 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r01c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r01c18 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r01c19 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r01c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r02c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r02c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r02c02 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r02c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r02c04 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r02c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r02c06 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r02c07 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r02c08 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r02c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r02c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r02c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r02c12 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r02c13 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r02c14 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r02c15 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r02c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r02c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r02c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r02c19 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r02c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r03c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r03c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r03c02 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r03c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r03c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r03c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r03c06 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r03c07 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r03c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r03c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r03c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r03c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r03c12 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r03c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r03c14 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r03c15 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r03c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r03c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r03c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r03c19 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r03c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r04c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r04c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r04c02 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r04c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r04c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r04c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r04c06 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r04c07 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r04c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r04c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r04c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r04c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r04c12 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r04c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r04c14 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r04c15 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r04c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r04c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r04c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r04c19 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r04c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r05c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r05c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r05c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r05c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r05c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r05c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r05c06 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r05c07 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r05c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r05c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r05c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r05c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r05c12 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r05c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r05c14 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r05c15 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r05c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r05c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r05c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r05c19 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r05c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r06c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r06c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r06c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r06c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r06c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r06c05 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r06c06 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r06c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r06c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r06c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r06c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r06c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r06c12 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r06c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r06c14 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r06c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r06c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r06c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r06c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r06c19 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r06c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r07c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r07c01 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r07c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r07c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r07c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r07c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r07c06 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r07c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r07c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r07c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r07c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r07c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r07c12 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r07c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r07c14 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r07c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r07c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r07c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r07c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r07c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r07c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r08c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r08c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r08c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r08c03 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r08c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r08c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r08c06 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r08c07 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r08c08 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r08c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r08c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r08c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r08c12 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r08c13 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r08c14 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r08c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r08c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r08c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r08c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r08c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r08c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r09c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r09c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r09c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r09c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r09c04 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r09c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r09c06 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r09c07 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r09c08 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r09c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r09c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r09c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r09c12 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r09c13 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r09c14 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r09c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r09c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r09c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r09c18 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r09c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r09c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r10c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r10c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r10c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r10c03 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r10c04 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r10c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r10c06 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r10c07 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r10c08 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r10c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r10c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r10c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r10c12 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r10c13 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r10c14 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r10c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r10c16 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r10c17 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r10c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r10c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r10c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r11c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r11c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r11c02 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r11c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r11c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r11c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r11c06 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r11c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r11c08 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r11c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r11c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r11c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r11c12 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r11c13 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r11c14 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r11c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r11c16 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r11c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r11c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r11c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r11c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r12c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r12c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r12c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r12c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r12c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r12c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r12c06 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r12c07 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2b_r12c08 x2b_t x2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r12c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r12c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r12c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r12c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r12c13 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r12c14 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r12c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r12c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r12c17 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r12c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r12c19 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r12c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r13c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r13c01 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r13c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r13c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r13c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r13c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r13c06 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r13c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r13c08 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r13c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r13c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r13c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r13c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r13c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r13c14 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r13c15 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r13c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r13c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r13c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r13c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r13c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r14c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r14c01 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r14c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r14c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r14c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r14c05 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r14c06 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r14c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r14c08 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r14c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r14c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r14c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r14c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r14c13 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r14c14 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r14c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r14c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r14c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r14c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r14c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r14c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r15c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r15c01 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r15c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r15c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r15c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r15c05 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r15c06 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r15c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r15c08 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r15c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r15c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r15c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r15c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r15c13 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r15c14 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r15c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r15c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r15c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r15c18 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r15c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r15c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r16c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r16c01 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r16c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r16c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r16c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r16c05 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy1_r16c06 y1_t y1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r16c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx2a_r16c08 x2a_t x2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r16c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r16c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r16c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r16c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r16c13 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r16c14 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r16c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r16c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r16c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r16c18 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r16c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r16c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r17c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r17c01 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r17c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r17c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r17c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r17c05 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r17c06 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r17c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r17c08 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r17c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r17c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r17c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r17c12 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3a_r17c13 x3a_t x3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r17c14 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r17c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r17c16 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r17c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r17c18 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r17c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r17c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r18c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdm_r18c01 dm_t dm_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r18c02 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r18c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r18c04 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r18c05 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r18c06 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx3b_r18c07 x3b_t x3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r18c08 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r18c09 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r18c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r18c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r18c12 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3b_r18c13 y3b_t y3b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2b_r18c14 y2b_t y2b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r18c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r18c16 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r18c17 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r18c18 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r18c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r18c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r19c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r19c01 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r19c02 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r19c03 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r19c04 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCa_r19c05 a_t a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r19c06 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r19c07 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx1_r19c08 x1_t x1_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r19c09 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCx0_r19c10 x0_t x0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r19c11 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy0_r19c12 y0_t y0_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCc_r19c13 c_t c_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy2a_r19c14 y2a_t y2a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCy3a_r19c15 y3a_t y3a_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCb_r19c16 b_t b_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCe_r19c17 e_t e_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r19c18 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCd_r19c19 d_t d_b sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r19c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c00 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c01 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c02 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c03 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c04 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c05 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c06 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c07 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c08 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c09 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c10 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c11 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c12 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c13 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c14 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c15 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c16 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c17 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c18 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c19 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCdum_r20c20 vss vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1 m=1
XCtrim_x0 x0_t vss sky130_fd_pr__cap_mim_m3_1 W=8.53 L=8.53 MF=1 m=1
XCtrim_y0 y0_t vss sky130_fd_pr__cap_mim_m3_1 W=4.21 L=4.21 MF=1 m=1
.ends
