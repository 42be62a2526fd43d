# The extracted pump lost regulation at ss_cold after its first burst

**Seen.** In the CI run of commit 38e458f (clean clone, core extracted), reg at ss_cold started
as before (2.40 V at 8.75 us, first REG rise at 9.78 us at 2.511 V), but the next burst never
brought VOUT back to the comparator's threshold: VOUT fell to 2.275 V at 12.8 us with the clock
running, so out_min missed and there was no whole burst for ipeak, ripple and function. The other
four corners and the ten mismatch samples regulated (2.439 to 2.544 V).

**What tells us it is the pump.** The same deck at ss_cold on the commit before the comparator's
cascode bias moved one rppd unit (crossings note) regulates: 3 bursts in the 5 uA window and
2.456 V lowest (single runs, extracted, deterministic: twice the same figures). With the new bias
the comparator at ss_cold reads -0.09 mV of offset, 7.6 mV of hysteresis and 23 ns of delay
(single cmp run; the old bias was not run there this time). What we see differ is where the
first burst stops: 2.518 V with
the old bias, 2.511 V with the new. From there one pump recovers each burst and the other
collapses. On its own, clocked without a stop from 0 V, the extracted pump at ss_cold peaks near
2.44 V and falls to 2.20 V (design note on switch 1's drive), so in regulation it works only from
node states that the burst before it left. Regulation at ss_cold is on a knife edge, and which
side a run falls on depends on a few mV.

**Decision.** We keep the new cascode bias, which the comparator needs at ff, 1.08 V and 105 C,
and list out_min, ipeak, ripple and function at ss_cold in signoff/pending, rather than pass the
rows on a deterministic run that happens to land on the good side. The fix is the pump change that
vopen waits for: a switch turn-off driven by the clock rather than by node differences, and a
longer F4 pulse at the slow corners. It is now needed for the regulated rows as well, so it comes
next.

**Resolved by the turn-off kick.** With the kick on switches 1 to 3 (design note on the turn-off
kick) the extracted pump at ss_cold no longer collapses: vopen reads 3.020 V there, and the
regulated macro keeps regulating, with three whole bursts in the 5 uA window and 2.456 V lowest
(single runs on the extracted core, decks of 08a8e22; the README's CI run gives every corner).
