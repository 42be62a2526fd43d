# The clock-edge spikes

**Seen.** In regulation the macro's peak supply current (reg's ipeak row) is set by narrow spikes,
0.2 to 0.5 ns wide, that the charge control does not reach: 0.923 mA at tt and 1.642 mA at
ff_cold, the smallest margin of any binding row.

**How we split it.** The spikes bench of `make datasheet` (sweeps/datasheet/spikes.tcl, a command
bench of sweeps/datasheet.toml) runs reg's own deck up to 0.3 us after its step to 0 uA, so its
5 uA window and ipeak are reg's. Only in the run's copy of the netlist, every block's VDD
connection goes through its own 0 V source (sweeps/datasheet/probe_supply.tcl). In the extracted
core, which is flat, each device goes to the block that drives the net on its channel, and each
wiring capacitor to VDD goes to "wiring". The blocks' currents add up to the macro's supply current
at every time point. The tables give each block's current at the instant of the highest supply
current in the window.

**Cause.** Two kinds of edge set the peak.

| block | ff_cold, highest edge (1.642 mA, F3 rising) | ff_cold, next (1.539 mA, CK falling) | tt, highest (0.923 mA, CK falling) |
|---|---|---|---|
| plates F1 and F3, through their charge control | 0.889 mA | -0.248 mA | -0.143 mA |
| regulation flag (xreg, and2_2 on CMP) | 0.570 mA | -0.001 mA | -0.001 mA |
| kicks K1 and K3 | -0.004 mA | 0.552 mA | 0.330 mA |
| pre-drivers x1 to x4 | 0.004 mA | 0.543 mA | 0.323 mA |
| G1L (inv_2) | 0.000 mA | 0.539 mA | 0.323 mA |
| clock buffers | 0.023 mA | 0.158 mA | 0.086 mA |
| ready counter's flops | 0.009 mA | 0.069 mA | 0.042 mA |
| comparator | 0.077 mA | 0.016 mA | 0.012 mA |
| the rest (RUN gate, enable, stagger, wiring, well junctions, test mux) | 0.074 mA | -0.089 mA | -0.049 mA |

*spikes bench at ff_cold and tt, core extracted, commit 4cf3306 plus the uncommitted changes of
this work (circuit as at 4cf3306).*

At every CK fall that ends a phase-1 pulse, a1 falls, and five cells on it rise at once: the
pre-drivers x1 and x3, the kicks K1 and K3, and G1L. G1L, the only inv_2 among them, draws as much
as the two kicks together, because it lifts switch 1's gate through the inverter NMOS as well as
its own net. Part of the pre-drivers' charge comes back at once: as x1 and x3 rise they lift the
plate PMOS's sources through their gates, and the plates' charge control returns that charge to
VDD, which is why the plates read negative there. That edge is the peak at tt in every burst (0.91
to 0.92 mA), and at ff_cold it gives 1.54 mA.

The single highest edge at ff_cold is different: the comparator tripped while F3 was rising. CMP
comes from the comparator's output stage with a slow edge, and the regulation flag, an and2_2 on
CMP, conducts from VDD to VSS while CMP passes its threshold. Its 0.57 mA of crowbar current lands
on top of a plate edge whenever the trip falls there, so the peak depends on where in the period the
comparator trips. The RUN gate's NOR on CMP sees the same slow edge but is a minimum cell.

**Fix.** Both are in the clock buffer, and both keep the logic function:

- The flag is now a nor2_1 of run_d and ready_n, which is the same CMP AND ready (run_d is
  NOR(CMP, ready_n)). Only xrund sees the comparator's edge, and the flag switches on a logic edge.
- G1L is an inv_1. It sinks switch 1's gate charge, about 0.1 pC, while F1 rises over 5 to 9 ns,
  so its drive only has to be well under that.

In the drawing each new cell keeps its predecessor's place, padded with fill cells, so that every
track to its right stays where it was; DRC and LVS pass (`signoff run signoff/nicop_core.toml
--only drc,lvs` on the changed copy) and so does the project's own rules script.

**Figures.** reg at 5 uA, core extracted, before (the spikes bench on the circuit of 4cf3306, the
same deck and window up to 0.3 us after the step to 0 uA) and after (reg's own run, on a copy of
the project with the change, `signoff sim signoff/nicop.toml reg --corner CORNER --samples 0`):

| figure | ff_cold, before | ff_cold, after | tt, before | tt, after | limit |
|---|---|---|---|---|---|
| reg.ipeak_ma | 1.642 | 1.403 | 0.923 | 0.839 | at most 2.0 |
| reg.ripple_mv | 71.6 | 90.4 | 80.9 | 80.2 | at most 120 |
| reg.vout_min | 2.456 V | 2.454 V | 2.449 V | 2.447 V | at least 2.40 V |
| reg.vout_max | 2.531 V | 2.544 V | 2.530 V | 2.538 V | at most 2.60 V |
| reg.t_start_us | 4.79 | 4.79 | 5.85 | 5.85 | at most 20 |
| reg.idd_ua | 81.4 | 80.0 | 76.4 | 76.6 | at most 200, tt |
| reg.vnode_max | 3.203 V | 3.218 V | 3.159 V | 3.164 V | at most 3.3 V |
| reg.vout_min10, vout_max10 | | 2.444, 2.527 V | | 2.439, 2.522 V | 2.40 to 2.60 V |
| reg.ripple10_mv | | 80.7 | | 81.7 | at most 120 |

The "before" runs stop 0.3 us after the step to 0 uA, so their vout_max and vnode_max do not cover
the 0 uA window and they print no 10 uA figures. ipeak falls by 15 % at ff_cold and 9 % at tt. At
ff_cold the first burst after start-up now stops one plate step later, which puts its top (2.544 V
at 5.31 us, 60 ns after the first REG rise) into the 5 uA window: ripple reads 90.4 mV there
against 71.6 mV, with 30 mV still to the limit. Where a burst stops depends on where the
comparator's trip falls against the clock, so this can move either way at another corner.

The core configuration's drive_2v75 (corehold, VOUT held at 2.75 V) reads 5.95 uA at ss_hot and
6.29 uA at ss_cold after the change, against 6.25 and 6.55 uA in the CI run of a9b007f (the same
circuit otherwise): the smaller G1L costs about 0.3 uA, 5 % of the surplus, and the row is still met.

Not run after the change: reg at ss_cold, ss_hot and ff_hot, regmc, the clkbuf bench, the core
bench and the crossings.

**After the change.** The spikes bench at ff_cold on the changed core (`make datasheet`'s run)
reads 1.406 mA, now at a CK fall in every burst (1.400 to 1.406 mA): kicks 0.584, pre-drivers
0.573, G1L 0.304, clock buffers 0.156 and the counter's flops 0.069 mA, less 0.223 mA that the
plates F1 and F3 return. The flag's own peak over the window is 0.181 mA, against 0.585 mA as an
and2_2. The kicks and pre-drivers draw a little more than before (0.552 and 0.543 mA), since a1,
with one load less, now falls faster.

**Next.** K1, K3, x1 and x3 still rise together on a1's fall and give 1.16 of the 1.41 mA. Driving
K1 and K3 from x1 and x3 through a buffer each, rather than from a1, would move the kicks' charge a
buffer delay later, still well before the plates fall (6 to 10 ns), so that their 0.58 mA no longer
lands on the pre-drivers'. That adds two cells to the row and was not tried here.
