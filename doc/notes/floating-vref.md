# A floating VREF at enable

A lost VREF should stop the pump. With VREF near ground the comparator reads VOUT as regulated, so
REG rises with the 16-cycle ready count, and the self-test fails the part because that is below
its 20-cycle window. This holds only when the pin carries enough capacitance.

**Seen.** The runs are the vref0 deck with no load current and copies of it with the pin's
capacitance changed, single runs for commit 75ea5b4 with the core extracted. REG is timed from EN
at VDD/2.

| on VREF | corner | highest VREF | highest VOUT in 4 us | REG after EN |
|---|---|---|---|---|
| 20 fF (top-level wire only) | tt | 0.268 V | 0.591 V | 1.61 us |
| 0.05 pF | tt | 0.176 V | 0.429 V | 1.34 us |
| 0.2 pF | tt | 0.090 V | 0.038 V | 0.76 us |
| 0.2 pF | ff_hot | 0.107 V | 0.469 V | 1.09 us |
| 0.5 pF | ff_hot | 0.060 V | 0.282 V | 0.76 us |

At ff_hot VOUT still rises at the end of both runs, in the 0.5 pF run with REG high from the ready
count on, so there REG tells more than VOUT does. Every REG rise later than 1 us
lies inside the self-test's window.

**Cause.** When EN rises, the comparator's bias starts and the input pair's gate charge lifts an
unloaded VREF by up to 0.27 V. The pull-down (about 9 nA) needs about a microsecond to bring it
back. Meanwhile VOUT/3 lies below VREF and the pump runs.

**Fix.** None in the circuit. The specification takes VREF from a driven source. The datasheet's
ports table now asks for VREF to be driven while EN is high, and says that a floating VREF stops
the pump only with about 0.5 pF or more on the pin. A stronger pull-down, or a clamp on VREF
during the ready count, would make the open pin safe, at some cost in current from VREF.
