* Step bound through the strongest drive plateaus

* At +3 dBm and above, ngspice's default tolerance lets the step grow until the Q2 bias network's
* V_BE-multiplier transistor, turned off as VB2 sags, stops the run with too small a step: at tt it
* stopped 2 to 21 ns after the onsets of +3, +4.5 and +5.5 dBm, with or without a 20 ns ramp, itl4=100
* or rshunt. Pilots like the fine windows' own, under the gates holdgate and stronggate written by
* model.py, bound the step over those plateaus. At 3 f0 the run at tt still stopped at +5.5 dBm and at
* 4 f0 at +8 dBm; at 6 f0 it ran through +8 dBm at tt and slow_hot, but stopped at fast_hot 371 ns into
* +8 dBm, so the strongest drives get 10 f0.
.param hold_k = 6
.param strong_k = 10
bholdpilot holdpilot 0 v = min(v(holdgate), 1)*sin(2*pi*hold_k*2.44e9*time)
choldpilot holdpilot 0 1p
bstrongpilot strongpilot 0 v = min(v(stronggate), 1)*sin(2*pi*strong_k*2.44e9*time)
cstrongpilot strongpilot 0 1p
