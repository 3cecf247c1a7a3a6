* Channel supply, trim range current and code

.param code=16

* range setting of this process's nominal channel
* A deck is given no process name, so the process is read from the kit's own
* corner parameters: the oxide thickness for ss and ff, the NMOS threshold
* for sf and fs.
.include range_table.spice
.param range={sw_tox_lv_corner > 4.2e-9 ? range_ss : sw_tox_lv_corner < 4.1e-9 ? range_ff :
+ sw_vth0_sky130_fd_pr__nfet_01v8 < -0.01 ? range_sf : sw_vth0_sky130_fd_pr__nfet_01v8 > 0.01 ? range_fs : range_tt}

* supply, and the trim range current from the periphery's own supply
Vdd vdda 0 {vdd}
Vperiphery periphery 0 {vdd}
Iref periphery iref 100n
Rref iref 0 10G

* trim code through 1 kOhm
Vb0 level0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vb1 level1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 level2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 level3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 level4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Rb0 level0 b0 1k
Rb1 level1 b1 1k
Rb2 level2 b2 1k
Rb3 level3 b3 1k
Rb4 level4 b4 1k

* per-chip range setting through 1 kOhm
Vrange0 range_level0 0 {vdd * (floor(range / 1) - 2 * floor(range / 2))}
Vrange1 range_level1 0 {vdd * (floor(range / 2) - 2 * floor(range / 4))}
Rrange0 range_level0 range0 1k
Rrange1 range_level1 range1 1k
