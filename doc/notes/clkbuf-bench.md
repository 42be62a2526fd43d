# The clock-buffer bench did not finish in 30 minutes

**Seen.** The first clkbuf bench held eight copies of nicop_clkbuf, each with its CMP edge at
another phase of the clock, for 2.52 us. At tt it was stopped by signoff after 30 minutes.

**Cause.** Every copy's edges set the time step of the whole deck, and every step evaluates every
copy, so the cost grows as the square of the number of copies.

**Fix.** One copy, with the CMP edges swept in time instead: CMP rises at 1.51 us + j * 406.25 ns
(j = 0..7) and stays high 200 ns, so its eight rising and eight falling edges land at eight phases
of the 50 ns clock. The bench takes about 200 CPU seconds at tt and at ff_cold.
