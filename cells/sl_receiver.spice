* sl_receiver: low-swing search-line receiver for one bit
.subckt sl_receiver gsl gslb clk en lsl lslb vdd vss

* enable inversion
* enb moves only in the high half, so the inverter can be small. Two pull-downs in series leak a
* fraction of one device at ff_hot.
xpe enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xne enb en ke vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xne2 ke en vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* tail and input pair
* The enable device sits above the clock device and stays on while en is high, so mt never moves
* in operation and its gate area costs no evaluate energy. In sleep it is the only off device on
* the tail path, hence the long channel (0.8 nA at ff_hot). At 1.6u mt sags less when the clock
* switch opens, which took 0.1 ns off the first evaluation after en rises at ss_cold.
xps mt enb vdd vdd sg13_lv_pmos w=1.6u l=0.3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* clock switch, lifts the tail within about 0.1 ns of the clock edge at ss_cold; 1.8u for the drawn
* tail's wiring, and for the first evaluation after en rises, which starts from a grounded tail
xpt tail clk mt vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
* 0.35 V between the inputs is far beyond the pair's offset, so the width is set by pin load and
* kickback, not by matching. At 0.7u the drawn input took 5.10 fF at sf_cold, over its 5 fF.
xpa xa gslb tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpb xb gsl tail vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* cross-coupled latch
* 1u pull-ups charge the drawn latch nodes' wiring
xpla outa outb xa vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplb outb outa xb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Minimum width on purpose. Both outputs rise together at first and these pull-downs fight the
* winner, so 0.35u was slower than 0.15u at ss_cold.
xnla outa outb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnlb outb outa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* precharge reset
* 0.4u clears the drawn outputs and the charge of the tail behind them early enough that the
* lines are below 10% of vdd 1 ns after the rising edge at ss_cold; 0.2u left them at 0.9 V
xnra outa clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xnrb outb clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* disabled reset
* The outputs, the tail and mt are grounded while en is low. A floating tail decayed for over 100 ns
* after sleep entry and drew several nA meanwhile. xa and xb have no reset: each lies between two
* pmos whose far ends are grounded and drives no gate, so it needs no contact in the drawing, where
* its track had carried 2.8 fF. Minimum width is enough because these switch only with en.
xnra2 outa enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnrb2 outb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnm mt enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnt tail enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* line driver gates
* 0.5u pull-up: ya rises fast enough at the rising edge to pull the drawn line down within 1 ns
xpia ya outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* en sits at the output end of the stack. With en at the ground end, en falling pulled the inner
* node below ground and the stack drew a few nA for about 100 ns after sleep entry. 0.8u each, the
* drawn nmos row's height, drives ya's wiring and the wider line drivers' gates.
xnea ya en ka vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xnia ka outa vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpib yb outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xneb yb en kb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xnib kb outb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* line drivers
* The pull-up is off in sleep and leaks most of the receiver's current. Narrow fingers leak more
* for their width, so it is drawn as two 1u fingers: at l=0.26u they leak about 1.3 nA at ff_hot,
* against 1.89 nA for the three 0.5u fingers at l=0.2u drawn before, with 9% more drive.
xpda lsl ya vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpdb lslb yb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* holds the losing line in evaluation and both lines in sleep; 0.4u, because the line resets on clk
* now clear the lines in precharge, and each 0.35u of width is 0.07 nA of gate leakage at ff_hot
xnda lsl ya vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xndb lslb yb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* line resets
* The clock clears the lines directly. Through outa, ya and xnda alone the drawn line was still at
* 128 to 183 mV 1 ns into precharge at ss_cold with mismatch. Each reset fights its line's pull-up
* until ya rises, so it is no wider than needed: 0.3u leaves 26 mV with mismatch, 0.2u left 74 mV.
xnca lsl clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xncb lslb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends sl_receiver
