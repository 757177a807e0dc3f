* cam_segment: one word's 5-bit match-line segment
.subckt cam_segment bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl lsl0 lsl1 lsl2 lsl3 lsl4
+ lslb0 lslb1 lslb2 lslb3 lslb4 pre en out vdd vss

xc0 bl0 blb0 wl lsl0 lslb0 ml vdd vss cam_cell
xc1 bl1 blb1 wl lsl1 lslb1 ml vdd vss cam_cell
xc2 bl2 blb2 wl lsl2 lslb2 ml vdd vss cam_cell
xc3 bl3 blb3 wl lsl3 lslb3 ml vdd vss cam_cell
xc4 bl4 blb4 wl lsl4 lslb4 ml vdd vss cam_cell

xsa ml pre en out vdd vss mlsa

* wire estimates at 0.2 fF/um, removed once the segment is drawn
* match line, 15 um
cwml ml vss 3f
* this word's share of each column line, 3.5 um
cwbl0 bl0 vss 0.7f
cwbl1 bl1 vss 0.7f
cwbl2 bl2 vss 0.7f
cwbl3 bl3 vss 0.7f
cwbl4 bl4 vss 0.7f
cwblb0 blb0 vss 0.7f
cwblb1 blb1 vss 0.7f
cwblb2 blb2 vss 0.7f
cwblb3 blb3 vss 0.7f
cwblb4 blb4 vss 0.7f
cwlsl0 lsl0 vss 0.7f
cwlsl1 lsl1 vss 0.7f
cwlsl2 lsl2 vss 0.7f
cwlsl3 lsl3 vss 0.7f
cwlsl4 lsl4 vss 0.7f
cwlslb0 lslb0 vss 0.7f
cwlslb1 lslb1 vss 0.7f
cwlslb2 lslb2 vss 0.7f
cwlslb3 lslb3 vss 0.7f
cwlslb4 lslb4 vss 0.7f
.ends cam_segment
