* cam_segment: one word's 5-bit match-line segment
.subckt cam_segment bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en out vdd vss

xc0 bl0 blb0 wl lsl0 lslb0 ml vdd vss cam_cell
xc1 bl1 blb1 wl lsl1 lslb1 ml vdd vss cam_cell
xc2 bl2 blb2 wl lsl2 lslb2 ml vdd vss cam_cell
xc3 bl3 blb3 wl lsl3 lslb3 ml vdd vss cam_cell
xc4 bl4 blb4 wl lsl4 lslb4 ml vdd vss cam_cell

xsa ml pre en out vdd vss mlsa

.ends cam_segment
