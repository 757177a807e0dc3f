blk_switch: controller rail header with a core stand-in, sleep, wake and running at 100 MHz

* The shunts let the operating point converge at ss_cold. They add about 50 pA to the switch's
* supply current, which shows only at the cold corners, where no leakage row applies.
.option rshunt=1e12
.param tclk=10n
.csparam vdd_level = {vdd}

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 1n
* the array's decoupling on vdd
xdecap0 vdd 0 cap_cmim w=29u l=29u
xdecap1 vdd 0 cap_cmim w=29u l=29u
xdecap2 vdd 0 cap_cmim w=29u l=29u
xdecap3 vdd 0 cap_cmim w=29u l=29u

* sleep for 20 ns, sleep falls at 20 ns and the first clock edge comes at 30 ns, one period later
vsleep sleep_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vasleep asleep_src 0 {vdd}
xbsleep sleep sleep_src vdd 0 sg13g2_buf_1
xbasleep asleep asleep_src vdd 0 sg13g2_buf_1
* on = not(asleep and sleep), as the always-on controller makes it once asleep is past its hold delay
xon on asleep sleep vdd 0 sg13g2_nand2_1

* the switch, with its rails through ammeters
vipin vdd vdd_sw 0
vignd vss_sw 0 0
xdut on pgood vdd_sw vddc vss_sw ctrl_switch
* pgood drives one gate of the always-on controller, which takes it as latched here
xpgload pgood_b pgood vdd 0 sg13g2_inv_1

* core stand-in on vddc
* It stands for cam_ctrl_core (111 flip-flops, 227 gates): 100 kit flip-flops, as 25 instances
* of four, clocked on every edge through a kit clock tree. Each takes the XOR of its neighbour
* and one of 10 seeded random streams, so every output toggles with probability one half in
* every cycle. The real core clocks each register group only on its use, so this draws at least
* its charge per edge, and its leakage (about 3.6 uA at ff_hot against the core's 3.4 uA) gives
* much the same floor. Groups of four switch together, which only sharpens the current peaks.
vck ck_src 0 pwl(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0
+ 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0
+ 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0
+ 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0
+ 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0
+ 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0
+ 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
xbck ck_in ck_src vdd 0 sg13g2_buf_1
xckroot ck_root ck_in vddc 0 sg13g2_buf_4
xckleaf0 ck0 ck_root vddc 0 sg13g2_buf_8
xckleaf1 ck1 ck_root vddc 0 sg13g2_buf_8
xckleaf2 ck2 ck_root vddc 0 sg13g2_buf_8
xckleaf3 ck3 ck_root vddc 0 sg13g2_buf_8
* core reset, released by the always-on controller after pgood
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
xbrst rst_core rst_src vdd 0 sg13g2_buf_1
* random streams, changing 0.5 ns after each clock edge (seed 11, Python's random.Random)
vr0 r_src0 0 pwl(0 0 30.5n 0 30.6n {vdd} 60.5n {vdd} 60.6n 0 80.5n 0 80.6n {vdd} 90.5n {vdd} 90.6n 0)
vr1 r_src1 0 pwl(0 0 30.5n 0 30.6n {vdd} 50.5n {vdd} 50.6n 0 80.5n 0 80.6n {vdd} 100.5n {vdd} 100.6n 0)
vr2 r_src2 0 pwl(0 0 100.5n 0 100.6n {vdd})
vr3 r_src3 0 pwl(0 0 30.5n 0 30.6n {vdd} 50.5n {vdd} 50.6n 0 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0)
vr4 r_src4 0 pwl(0 0 30.5n 0 30.6n {vdd} 60.5n {vdd} 60.6n 0 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0 100.5n 0 100.6n {vdd})
vr5 r_src5 0 pwl(0 0 60.5n 0 60.6n {vdd} 70.5n {vdd} 70.6n 0 80.5n 0 80.6n {vdd} 100.5n {vdd} 100.6n 0)
vr6 r_src6 0 pwl(0 0 80.5n 0 80.6n {vdd})
vr7 r_src7 0 pwl(0 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n 0 60.5n 0 60.6n {vdd} 80.5n {vdd} 80.6n 0 90.5n 0 90.6n {vdd})
vr8 r_src8 0 pwl(0 0 40.5n 0 40.6n {vdd} 50.5n {vdd} 50.6n 0)
vr9 r_src9 0 pwl(0 0 30.5n 0 30.6n {vdd} 50.5n {vdd} 50.6n 0 70.5n 0 70.6n {vdd} 80.5n {vdd} 80.6n 0 100.5n 0 100.6n {vdd})
xbr0 r0 r_src0 vdd 0 sg13g2_buf_1
xbr1 r1 r_src1 vdd 0 sg13g2_buf_1
xbr2 r2 r_src2 vdd 0 sg13g2_buf_1
xbr3 r3 r_src3 vdd 0 sg13g2_buf_1
xbr4 r4 r_src4 vdd 0 sg13g2_buf_1
xbr5 r5 r_src5 vdd 0 sg13g2_buf_1
xbr6 r6 r_src6 vdd 0 sg13g2_buf_1
xbr7 r7 r_src7 vdd 0 sg13g2_buf_1
xbr8 r8 r_src8 vdd 0 sg13g2_buf_1
xbr9 r9 r_src9 vdd 0 sg13g2_buf_1
xff0 q0 qn0 ck0 d0 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff1 q1 qn1 ck1 d1 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff2 q2 qn2 ck2 d2 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff3 q3 qn3 ck3 d3 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff4 q4 qn4 ck0 d4 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff5 q5 qn5 ck1 d5 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff6 q6 qn6 ck2 d6 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff7 q7 qn7 ck3 d7 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff8 q8 qn8 ck0 d8 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff9 q9 qn9 ck1 d9 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff10 q10 qn10 ck2 d10 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff11 q11 qn11 ck3 d11 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff12 q12 qn12 ck0 d12 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff13 q13 qn13 ck1 d13 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff14 q14 qn14 ck2 d14 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff15 q15 qn15 ck3 d15 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff16 q16 qn16 ck0 d16 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff17 q17 qn17 ck1 d17 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff18 q18 qn18 ck2 d18 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff19 q19 qn19 ck3 d19 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff20 q20 qn20 ck0 d20 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff21 q21 qn21 ck1 d21 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff22 q22 qn22 ck2 d22 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff23 q23 qn23 ck3 d23 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xff24 q24 qn24 ck0 d24 rst_core vddc 0 sg13g2_dfrbp_1 m=4
xmix0 d0 q24 r0 vddc 0 sg13g2_xor2_1 m=4
xmix1 d1 q0 r1 vddc 0 sg13g2_xor2_1 m=4
xmix2 d2 q1 r2 vddc 0 sg13g2_xor2_1 m=4
xmix3 d3 q2 r3 vddc 0 sg13g2_xor2_1 m=4
xmix4 d4 q3 r4 vddc 0 sg13g2_xor2_1 m=4
xmix5 d5 q4 r5 vddc 0 sg13g2_xor2_1 m=4
xmix6 d6 q5 r6 vddc 0 sg13g2_xor2_1 m=4
xmix7 d7 q6 r7 vddc 0 sg13g2_xor2_1 m=4
xmix8 d8 q7 r8 vddc 0 sg13g2_xor2_1 m=4
xmix9 d9 q8 r9 vddc 0 sg13g2_xor2_1 m=4
xmix10 d10 q9 r0 vddc 0 sg13g2_xor2_1 m=4
xmix11 d11 q10 r1 vddc 0 sg13g2_xor2_1 m=4
xmix12 d12 q11 r2 vddc 0 sg13g2_xor2_1 m=4
xmix13 d13 q12 r3 vddc 0 sg13g2_xor2_1 m=4
xmix14 d14 q13 r4 vddc 0 sg13g2_xor2_1 m=4
xmix15 d15 q14 r5 vddc 0 sg13g2_xor2_1 m=4
xmix16 d16 q15 r6 vddc 0 sg13g2_xor2_1 m=4
xmix17 d17 q16 r7 vddc 0 sg13g2_xor2_1 m=4
xmix18 d18 q17 r8 vddc 0 sg13g2_xor2_1 m=4
xmix19 d19 q18 r9 vddc 0 sg13g2_xor2_1 m=4
xmix20 d20 q19 r0 vddc 0 sg13g2_xor2_1 m=4
xmix21 d21 q20 r1 vddc 0 sg13g2_xor2_1 m=4
xmix22 d22 q21 r2 vddc 0 sg13g2_xor2_1 m=4
xmix23 d23 q22 r3 vddc 0 sg13g2_xor2_1 m=4
xmix24 d24 q23 r4 vddc 0 sg13g2_xor2_1 m=4

* stored bits of the array on the fed vdd: one word segment, disabled, written with 10110 in the
* first 2 ns through kit buffers that stand for the write drivers, then held with its word and
* search lines low and its bit lines high
vwl wl_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0)
xbwl wl wl_src vdd 0 sg13g2_buf_1
vbl0 bl_src0 0 {vdd}
vblb0 blb_src0 0 pwl(0 0 2n 0 2.1n {vdd})
xbbl0 bl0 bl_src0 vdd 0 sg13g2_buf_1
xbblb0 blb0 blb_src0 vdd 0 sg13g2_buf_1
vbl1 bl_src1 0 pwl(0 0 2n 0 2.1n {vdd})
vblb1 blb_src1 0 {vdd}
xbbl1 bl1 bl_src1 vdd 0 sg13g2_buf_1
xbblb1 blb1 blb_src1 vdd 0 sg13g2_buf_1
vbl2 bl_src2 0 {vdd}
vblb2 blb_src2 0 pwl(0 0 2n 0 2.1n {vdd})
xbbl2 bl2 bl_src2 vdd 0 sg13g2_buf_1
xbblb2 blb2 blb_src2 vdd 0 sg13g2_buf_1
vbl3 bl_src3 0 {vdd}
vblb3 blb_src3 0 pwl(0 0 2n 0 2.1n {vdd})
xbbl3 bl3 bl_src3 vdd 0 sg13g2_buf_1
xbblb3 blb3 blb_src3 vdd 0 sg13g2_buf_1
vbl4 bl_src4 0 pwl(0 0 2n 0 2.1n {vdd})
vblb4 blb_src4 0 {vdd}
xbbl4 bl4 bl_src4 vdd 0 sg13g2_buf_1
xbblb4 blb4 blb_src4 vdd 0 sg13g2_buf_1
xword bl0 bl1 bl2 bl3 bl4 blb0 blb1 blb2 blb3 blb4 wl 0 0 0 0 0 0 0 0 0 0 0 0 word_out vdd 0 cam_segment

* vddc starts at its floor, which the operating point of the sleep state gives: ss_cold 56 mV,
* tt 10.9 mV, ff_hot 9.5 mV. ngspice can't pass the floor from the control block, because the
* reset that alterparam needs spoils the next operating point at ss_cold, so each run prints its
* own floor beside the preset. sf_cold and fs_hot take the preset of their supply.
.param vfloor = {vdd < 1.1 ? 0.0559 : (vdd < 1.25 ? 0.01094 : 0.00953)}
.csparam vfloor_level = {vfloor}
.ic v(vddc)={vfloor}

.save v(vdd) v(vddc) v(on) v(sleep) v(pgood) i(vipin) i(vignd)
+ v(xword.xc0.d) v(xword.xc0.db) v(xword.xc1.d) v(xword.xc1.db) v(xword.xc2.d) v(xword.xc2.db)
+ v(xword.xc3.d) v(xword.xc3.db) v(xword.xc4.d) v(xword.xc4.db)

.control
define most(a, b) (a + b + abs(a - b))/2

* floor of the collapsed rail
* vddc floats with on low, so the operating point of the sleep state puts it where the header's
* leakage meets the core's. The transient starts from the preset floor above.
op
let vddc_floor_mv = 1e3 * v(vddc)
let vddc_preset_mv = 1e3 * vfloor_level
echo "vddc_floor_mv = $&vddc_floor_mv"
echo "vddc_preset_mv = $&vddc_preset_mv"
tran 0.5n 110n

let rail = vdd_level
let half = 0.5 * rail

* sleep, from 12 ns on, once vdd has stopped ringing after the write
meas tran i_off avg i(vipin) from=12n to=19.5n > /dev/null
meas tran i_static avg i(vignd) from=12n to=19.5n > /dev/null
meas tran pgood_sleep max v(pgood) from=0 to=19.5n > /dev/null

* wake
meas tran t_sleep when v(sleep)=$&half fall=1 > /dev/null
meas tran t_on when v(on)=$&half rise=1 > /dev/null
meas tran t_pgood when v(pgood)=$&half rise=1 > /dev/null
meas tran vddc_pgood find v(vddc) at=$&t_pgood > /dev/null
meas tran i_peak max i(vipin) from=19.5n to=30n > /dev/null
meas tran vdd_low min v(vdd) from=19.5n to=30n > /dev/null

* stored bits during the wake: how far each node moved toward the other rail
let excursion = 0
foreach high xword.xc0.d xword.xc1.db xword.xc2.d xword.xc3.d xword.xc4.db
  meas tran low_point min v($high) from=19.5n to=30n > /dev/null
  let excursion = most(excursion, rail - low_point)
end
foreach low xword.xc0.db xword.xc1.d xword.xc2.db xword.xc3.db xword.xc4.d
  meas tran high_point max v($low) from=19.5n to=30n > /dev/null
  let excursion = most(excursion, high_point)
end
let flipped = 0
foreach high xword.xc0.d xword.xc1.db xword.xc2.d xword.xc3.d xword.xc4.db
  meas tran final find v($high) at=109n > /dev/null
  let flipped = flipped + (final lt half)
end

* running at 100 MHz from the first edge
meas tran vddc_low min v(vddc) from=30n to=110n > /dev/null

* figures
let off_current_ua = 1e6 * i_off
let detector_static_na = 1e9 * i_static
let pgood_sleep_mv = 1e3 * pgood_sleep
let inrush_ma = 1e3 * i_peak
let vdd_dip_mv = 1e3 * (rail - vdd_low)
let bit_excursion_mv = 1e3 * excursion
let flipped_bits = flipped
let pgood_delay_ns = 1e9 * (t_pgood - t_on)
let t_wake_ns = 1e9 * (t_pgood - t_sleep)
let pgood_vddc_pct = 100 * vddc_pgood / rail
let droop_pct = 100 * (rail - vddc_low) / rail
echo "off_current_ua = $&off_current_ua"
echo "detector_static_na = $&detector_static_na"
echo "pgood_sleep_mv = $&pgood_sleep_mv"
echo "inrush_ma = $&inrush_ma"
echo "vdd_dip_mv = $&vdd_dip_mv"
echo "bit_excursion_mv = $&bit_excursion_mv"
echo "flipped_bits = $&flipped_bits"
echo "pgood_delay_ns = $&pgood_delay_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "pgood_vddc_pct = $&pgood_vddc_pct"
echo "droop_pct = $&droop_pct"
.endc
.end
