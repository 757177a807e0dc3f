* clocks and segment enables of the four-word segment column

* clock, array clock and column precharge clock
* the run starts in a low half, so the rising edges are at 5, 15, 25 ns and so on
vclk clk_in 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
vrun run_in 0 pwl(0 {vdd})
* rxen arrives late, as through the enable OR tree, so the first search gets a truncated precharge
vrxen rxen_in 0 pwl(0 0 26.1n 0 26.2n {vdd})
xbclk clk clk_in vdd 0 sg13g2_buf_1
xbrun run run_in vdd 0 sg13g2_buf_1
xbrxen rxen rxen_in vdd 0 sg13g2_buf_1
xaclk aclk clk run vdd 0 sg13g2_and2_1
xapre pre aclk rxen vdd 0 sg13g2_and2_1

* segment enables
ven0 en0_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven1 en1_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven2 en2_in 0 pwl(0 0 25.45n 0 25.55n {vdd})
ven3 en3_in 0 pwl(0 0)
xben0 en0 en0_in vdd 0 sg13g2_buf_1
xben1 en1 en1_in vdd 0 sg13g2_buf_1
xben2 en2 en2_in vdd 0 sg13g2_buf_1
xben3 en3 en3_in vdd 0 sg13g2_buf_1
