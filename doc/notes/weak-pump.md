# The first pump did not reach 2.40 V in 20 us

**Seen.** reg at tt, schematic, first cut (charge-control PMOS 6/6/5/3 um for F1..F4): VOUT was
still 2.46 V at 20 us, 2.40 V was first crossed at 17.75 us, and REG never rose, so no regulation
window existed and function_tt had no figure.

**Cause.** The charge-control PMOS throttled the plates far more than the plan's 2.2 kOhm floor
needs. With VOUT held at 2.4 V (a scratch deck of the core, schematic, 3-4 us window at tt, not kept in
the project) the pump delivered 6.6 uA of
output current. Slow plates leave each switch's gate inverter half-way for most of an edge: the
switch conducts backwards while the node before it is already low, and the gate inverters draw
crowbar current. F4 and F3, the most throttled, cost the most.

**What did not help.** Wider charge-transfer switches (32 um) and a wider gate-inverter NMOS
(12 um) left the output current where it was: the plates, not the switches, were the limit.

**Fix.** Every charge-control PMOS at 12 um (0.3 um long). In the same held-VOUT deck the output
current rose to 18.2 uA with a 0.78 mA supply peak; 18 um and 30 um gave the same current, so
12 um is where the plate inverter itself, not its charge control, sets the edge. F1's falling
edge keeps its charge-control NMOS (R3).

**Later.** The 12 um charge control left the plate PMOS with half of the on-resistance, so the
charge control was nominal. Both were resized later (design note on the charge control): a 24 um
plate PMOS behind 7.5 um of charge control gives the same edge with the charge control holding
most of the resistance.
