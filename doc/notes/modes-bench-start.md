# The modes bench's start at ss_cold

The modes bench (a 200 ns disable in regulation, then a re-enable) starts VOUT, the pump nodes and
both taps near their regulated values by `.ic`, with the supplies ramping from 0 V. Run at ss_cold
for commit b94d245 (single run, extracted core), its operating point failed: gmin and source
stepping failed, and ngspice's transient fallback gave a start with VOUT at -0.48 V when EN fell, so
the run's figures say nothing. At tt the same deck starts as intended (VOUT 2.387 V at the
disable, highest 2.340 V after the re-enable).

**Cause.** The `.ic` values hold the pump nodes and VOUT at up to 2.5 V while every supply is at
0 V, an operating point that the PSP models do not solve at ss_cold; the fallback then settles
somewhere else.

**Fix.** None yet: the bench has no row and is not in CI. It needs a start that the solver can
reach, for example VOUT and the nodes released from held sources after the supplies are up, as the
model bench's hold runs do. Until then its results stand for tt alone (design review, R5).
