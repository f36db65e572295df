# ring_vco: latch-up breaker through the stage-0 enable

## Case

The first breaker fed stage 0's enable path: a slow NOR and a slow NAND of stage 0's inputs (r3, r7) took an internal enable low whenever both inputs sat at one rail. That cut stage 0's bias and applied the enable force, as `en` low does. All four starts passed at tt. At ss, 1.71 V, -40 C, state b with `en` high never started. Instead it repeated a 10 ns cycle: force, release, a half-finished flip of stage 0, and detection again.

## Cause

Each detection pulled `vbn0` and `vbp0` to the rails. After the release they recovered slowly through the 1 um pass gates, which see little gate drive with `vbn` near 1.03 V at that corner. Stage 0 then pulled r4 down at once, but r0 went up slowly (0.77 V after 3 ns). The edge from r4 reached r3 three stages later while r7 was still high. Both of stage 0's inputs were then high again for longer than the detector's delay of about 0.5 ns, so the detector cut stage 0 once more.

## Fix

The breaker no longer touches the stage bias. It grounds the pull-up node of one output of a stage, with the stage still biased, so the flip after the release is as fast as a running edge (see ring_vco-latch-up.md).
