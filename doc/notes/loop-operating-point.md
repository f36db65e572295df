# loop: operating point lost with the transistor divider

## Case
With the receiver, PFD and divider on transistors and the other blocks behavioural, the loop
never locked at tt. The feedback edges came every 4.6 ns, and vctrl sat at -10.4 V from the
first time point, although the deck set it to 0.875 V with `.ic`.

## Cause
The TSPC divider's dynamic nodes have no DC path, so the operating point failed in gmin and
source stepping. ngspice then fell back to a transient operating point, which did not honour
the initial conditions, and the behavioural pump, which has no output compliance, drove
vctrl far below ground. The oscillator stand-in ran backwards at 3.4 GHz.

## Fix
The loop decks set `rshunt=1e12`, which puts 1 Tohm from every node to ground (at most 1.9 pA
at 1.89 V, against a pump leakage budget of 5 nA). The operating point then converges in
dynamic gmin stepping and keeps vctrl at its preset.
