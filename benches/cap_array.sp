cap_array: capacitance matrix of the array, one port driven at a time
xarr x0_t x0_b x1_t x1_b x2a_t x2a_b x2b_t x2b_b x3a_t x3a_b x3b_t x3b_b y0_t y0_b y1_t y1_b y2a_t y2a_b y2b_t y2b_b
+ y3a_t y3a_b y3b_t y3b_b a_t a_b b_t b_b c_t c_b d_t d_b e_t e_b dm_t dm_b vss cap_array

v_x0_t x0_t 0 dc 0 ac 0
v_x0_b x0_b 0 dc 0 ac 0
v_x1_t x1_t 0 dc 0 ac 0
v_x1_b x1_b 0 dc 0 ac 0
v_x2a_t x2a_t 0 dc 0 ac 0
v_x2a_b x2a_b 0 dc 0 ac 0
v_x2b_t x2b_t 0 dc 0 ac 0
v_x2b_b x2b_b 0 dc 0 ac 0
v_x3a_t x3a_t 0 dc 0 ac 0
v_x3a_b x3a_b 0 dc 0 ac 0
v_x3b_t x3b_t 0 dc 0 ac 0
v_x3b_b x3b_b 0 dc 0 ac 0
v_y0_t y0_t 0 dc 0 ac 0
v_y0_b y0_b 0 dc 0 ac 0
v_y1_t y1_t 0 dc 0 ac 0
v_y1_b y1_b 0 dc 0 ac 0
v_y2a_t y2a_t 0 dc 0 ac 0
v_y2a_b y2a_b 0 dc 0 ac 0
v_y2b_t y2b_t 0 dc 0 ac 0
v_y2b_b y2b_b 0 dc 0 ac 0
v_y3a_t y3a_t 0 dc 0 ac 0
v_y3a_b y3a_b 0 dc 0 ac 0
v_y3b_t y3b_t 0 dc 0 ac 0
v_y3b_b y3b_b 0 dc 0 ac 0
v_a_t a_t 0 dc 0 ac 0
v_a_b a_b 0 dc 0 ac 0
v_b_t b_t 0 dc 0 ac 0
v_b_b b_b 0 dc 0 ac 0
v_c_t c_t 0 dc 0 ac 0
v_c_b c_b 0 dc 0 ac 0
v_d_t d_t 0 dc 0 ac 0
v_d_b d_b 0 dc 0 ac 0
v_e_t e_t 0 dc 0 ac 0
v_e_b e_b 0 dc 0 ac 0
v_dm_t dm_t 0 dc 0 ac 0
v_dm_b dm_b 0 dc 0 ac 0
v_vss vss 0 dc 0 ac 0

.include $ROOT/benches/cap_array_trims.spice
xtrim_x0 trim_x0 0 sky130_fd_pr__cap_mim_m3_1 w={trim_x0} l={trim_x0}
xtrim_y0 trim_y0 0 sky130_fd_pr__cap_mim_m3_1 w={trim_y0} l={trim_y0}
v_trim_x0 trim_x0 0 dc 0 ac 0
v_trim_y0 trim_y0 0 dc 0 ac 0

.control
set num_threads=1
foreach src v_x0_t v_x0_b v_x1_t v_x1_b v_x2a_t v_x2a_b v_x2b_t v_x2b_b v_x3a_t v_x3a_b v_x3b_t v_x3b_b v_y0_t v_y0_b v_y1_t v_y1_b v_y2a_t v_y2a_b v_y2b_t v_y2b_b v_y3a_t v_y3a_b v_y3b_t v_y3b_b v_a_t v_a_b v_b_t v_b_b v_c_t v_c_b v_d_t v_d_b v_e_t v_e_b v_dm_t v_dm_b v_vss
  alter $src ac=1
  ac lin 1 1meg 1meg
  wrdata row_$src i(v_x0_t) i(v_x0_b) i(v_x1_t) i(v_x1_b) i(v_x2a_t) i(v_x2a_b) i(v_x2b_t) i(v_x2b_b) i(v_x3a_t) i(v_x3a_b) i(v_x3b_t) i(v_x3b_b) i(v_y0_t) i(v_y0_b) i(v_y1_t) i(v_y1_b) i(v_y2a_t) i(v_y2a_b) i(v_y2b_t) i(v_y2b_b) i(v_y3a_t) i(v_y3a_b) i(v_y3b_t) i(v_y3b_b) i(v_a_t) i(v_a_b) i(v_b_t) i(v_b_b) i(v_c_t) i(v_c_b) i(v_d_t) i(v_d_b) i(v_e_t) i(v_e_b) i(v_dm_t) i(v_dm_b) i(v_vss)
  alter $src ac=0
  destroy all
end
alter v_trim_x0 ac=1
alter v_trim_y0 ac=1
ac lin 1 1meg 1meg
wrdata trims i(v_trim_x0) i(v_trim_y0)
.endc
.end
