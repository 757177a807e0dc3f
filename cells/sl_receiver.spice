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
* clock switch, lifts the tail within about 0.1 ns of the clock edge at ss_cold; 1.2u for the drawn
* tail's wiring
xpt tail clk mt vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 0.35 V between the inputs is far beyond the pair's offset, so the width is set by pin load and
* kickback, not by matching; 0.7u and the 0.6u latch pull-ups charge the drawn latch nodes' wiring
xpa xa gslb tail vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xpb xb gsl tail vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* cross-coupled latch
xpla outa outb xa vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xplb outb outa xb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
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
* Every latch node is grounded while en is low, so no node floats in sleep. A floating tail
* decayed for over 100 ns after sleep entry and drew several nA meanwhile. Minimum width is
* enough because these switch only with en.
xnra2 outa enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnrb2 outb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnm mt enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnt tail enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnxa xa enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnxb xb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* line driver gates
* 0.5u pull-up: ya rises fast enough at the rising edge to pull the drawn line down within 1 ns
xpia ya outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* en sits at the output end of the stack. With en at the ground end, en falling pulled the inner
* node below ground and the stack drew a few nA for about 100 ns after sleep entry. 0.7u each
* drives ya's wiring and the line drivers' gates (0.07 ns faster than 0.45u in the drawn receiver).
xnea ya en ka vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xnia ka outa vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xpib yb outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xneb yb en kb vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xnib kb outb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* line drivers
* At l=0.2u the pull-up leaks a quarter of a minimum-length device at ff_hot (1.4 nA each in
* sleep) for 73% of its drive. 1.5u takes a 24 fF line to 90% in about 0.3 ns at ss_cold.
xpda lsl ya vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpdb lslb yb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.7u pulls the drawn line below 10% of vdd within 1 ns of the rising edge and holds the losing
* line; 1u took the receiver to 4.55 nA in sleep at ff_hot, over its 4.4 nA budget
xnda lsl ya vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xndb lslb yb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
.ends sl_receiver
