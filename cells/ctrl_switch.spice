* ctrl_switch: header of the controller's switched rail vddc, with its power-good detector
.subckt ctrl_switch on pgood vdd vddc vss

* Multi-finger devices leave as/ad at zero, so the kit computes them from width and finger count.

* header
* 240 um at l=0.4u is about 26 ohm at ss_cold and leaks about 80 nA at ff_hot with vddc low.
* Longer than the plan's 0.3 um because that length gives about 0.45 nA/um in this kit, not 0.40.
xhead0 vddc gate vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20
xhead1 vddc gate vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20
xhead2 vddc gate vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20
xhead3 vddc gate vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20

* gate driver
* The gate falls through a resistor. Once the header conducts, its gate-drain capacitance holds
* the gate near vdd less a threshold while vddc rises, so the ramp is set by that plateau over
* the resistor and varies less over corners than a weak transistor would.
xdrvp gate on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrvr gate slew vss rppd w=0.5u l=1u
xdrvn slew on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoupling on vddc
* About 15 pF of nmos gate (12 fF/um2, 1200 um2). It sees no voltage in sleep, so it leaks
* nothing there. 30 pF held the droop to 4.9% at ss_cold, but the wake then took 8.55 ns to pgood
* at ss_cold, which left the controller too little of the 10 ns t_wake to take the first search;
* 15 pF gives 6.8 ns and 7.1% of droop against the 10% budget.
xdec0 vss vddc vss vss sg13_lv_nmos w=50u l=1u ng=10 m=12
xdec1 vss vddc vss vss sg13_lv_nmos w=50u l=1u ng=10 m=12

* power-good dividers
* A skewed inverter can't trip at 90% of vdd, because its pmos is off once the input is within a
* threshold of vdd. The detector compares 4/5 of vddc with 3/4 of vdd instead, which trips near
* 93% of vdd. The resistors are equal rppd units of about 12 kohm, so the ratio holds at every
* corner. They draw about 45 uA, but only for the few ns from on rising to pgood rising.
xsn0 stop sense vss rppd w=0.5u l=23u
xsn1 sense sn1 vss rppd w=0.5u l=23u
xsn2 sn1 sn2 vss rppd w=0.5u l=23u
xsn3 sn2 sn3 vss rppd w=0.5u l=23u
xsn4 sn3 vss vss rppd w=0.5u l=23u
xrf0 rtop ref vss rppd w=0.5u l=23u
xrf1 ref rf1 vss rppd w=0.5u l=23u
xrf2 rf1 rf2 vss rppd w=0.5u l=23u
xrf3 rf2 vss vss rppd w=0.5u l=23u
* Switched at the top, so both inputs rest at vss and the pair is off while the detector is off.
* Each switch is about an eighth of a unit, which moves the trip point to about 93.2%.
xstop stop runb vddc vdd sg13_lv_pmos w=3u l=0.3u ng=2
xrtop rtop runb vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2

* comparator
* 0.2 um rather than longer, because a longer nmos leaks more in this kit. 4 um keeps the offset
* near 6 mV at the pair, under 1% of vdd at vddc.
xin0 mirror sense tail vss sg13_lv_nmos w=4u l=0.2u ng=2
xin1 good ref tail vss sg13_lv_nmos w=4u l=0.2u ng=2
xld0 mirror mirror load vdd sg13_lv_pmos w=4u l=0.3u ng=2
xld1 good mirror load vdd sg13_lv_pmos w=4u l=0.3u ng=2
xtail tail run vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The loads are switched off with the dividers. Otherwise the input pair and the tail leak
* from vdd in sleep, about 12 nA at ff_hot.
xload load runb vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
* good is held low while the detector is off, so the latch input sees a full level
xclr good runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pgood latch, pgoodb = not(on and (good or pgood))
* pgood holds itself until on falls, so the detector runs only from on rising to pgood rising
* and draws nothing while vddc is up
xlp0 pgoodb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlp1 pgoodb good lp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xlp2 lp pgood vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xln0 pgoodb on ln vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xln1 ln good vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xln2 ln pgood vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pull-ups that are off in sleep are drawn at l=0.2u, which leaks a quarter of minimum length
xop pgood pgoodb vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xon pgood pgoodb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* detector enable, run = on and not pgood
xrp0 runb on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrp1 runb pgoodb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrn0 runb on rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrn1 rn pgoodb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrp run runb vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrn run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends ctrl_switch
