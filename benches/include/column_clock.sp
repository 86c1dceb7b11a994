* ============================================================================
* column_clock.sp  Bench clock of the column
* ============================================================================

* Rising edges at 100 ns * k + 50 ns.
Vclock    clk_source  0           PULSE(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclock    clk_source  clk         100

