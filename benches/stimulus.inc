* Chip stimulus for the trimmed runs

* supply
Vdd vdd 0 {vdd}

* calibration level from a 50 ohm source, which C1 loads with about 15 uA
* each period, and the trim target, which only the comparator loads
Vcal cal 0 0.35
Rcal cal vcal 50
Vtarget target 0 0.9
Rtarget target vtarget 1k

* clocks and reset with real edges
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Vtrim trim_source 0 pulse(0 {vdd} 0.5u 200p 200p 49.8n 100n)
Rtrim trim_source trim_clk 50
* Reset starts high and falls at 50 ns, because the search's asynchronous
* reset acts on an edge and a level held from time zero leaves it unknown.
Vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 0.45u 0 0.4502u {vdd})
Rreset reset_source rst_n 50

* chip and its load
Xdut vin vcal vtarget clk trim_clk rst_n out done vdd 0 rodscope
Cload out 0 2p
Cdone done 0 5f
.include benches/search_model.inc

* KLU runs this chain about 10% faster than the default solver.
.option klu
