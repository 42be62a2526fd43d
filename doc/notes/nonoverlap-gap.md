# The non-overlap gap was shorter than the rising-edge stagger

**Seen.** clkbuf bench, schematic: the gap between one phase's last falling plate and the other
phase's first rising plate was 3.11 ns at tt and 2.20 ns at ff_cold, against a stagger of 3.54 ns
and 2.99 ns. The gap must exceed the stagger by 1 ns (review finding R2).

**Cause.** The gap came from gate delays alone (the plate-sensing NOR and the NAND that enables the
next phase), while the stagger is an rhigh-MIM delay of a few ns.

**Fix.** The sensed "phase low" signal passes through the same rhigh-MIM delay as the stagger
before it enables the other phase, so the two delays track over corners and the gate delays give
the margin. After the fix: gap 5.47 ns against a 3.50 ns stagger at tt, 4.36 ns against 2.97 ns at
ff_cold (clkbuf bench runs, schematic).
