# VOUT discharge switch

The first discharge switch, an hv NMOS of 1/1 um on VOUT, took over 4 us to bring VOUT from 2.5 V
to 0.1 V at ss_hot, against the 2 us planned for EN low.

**Cause.** The on-resistance of a 1/1 um device against the 60 pF on VOUT (the 40 pF reservoir
and the 20 pF load) gives too long a time constant at ss_hot, the slowest corner.

**Fix.** 4/0.45 um, which discharges VOUT from 2.5 V to 0.1 V in 1.8 us at ss_hot. The figures are
the ones written beside the device in the netlist of commit 4acaf5c (schematic).
