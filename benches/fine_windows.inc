* Fine step in the measurement windows
*
* transmit.py reads each drive plateau over two windows of 10 carrier periods: one that ends with the
* plateau and one that ends settle_gap earlier (three loop time constants, its LOOP_TAU_S). Outside them
* the deck's truncation-error tolerance sets the step. Over each window and the 10 periods before it,
* which give the output network's ringing from the coarser step time to die away, the deck's gate fwgate
* turns on a pilot sine at pilot_k times f0 across an isolated 1 pF capacitor. The truncation-error
* control resolves the pilot with about 10 steps a pilot period at the default tolerance and 24 at
* trtol=1, so the step in a window is a thirteenth of a carrier period or less at pilot_k = 13. The pilot
* shares no node with the circuit. A deck sets pilot_k (13 in the benches, twice and four times that in
* the review decks at half and a quarter of the step) and the gate, a sum of fwbox(a, b) terms, each 1
* from a to b with tanh edges of fw_rise that lie wholly outside it (a sum over 1 counts as 1, so boxes
* may overlap). The edges are smooth because a PWL gate's corners are breakpoints, where ngspice cuts the
* order and the step: with a 20 ps PWL edge, stress stopped at tt with too small a step in a Q2 finger
* right at the first window.
.param settle_gap = 150n
.param fw_span = {20/2.44e9}
.param fw_rise = 0.1n
.func fwbox(a, b) {0.5*(tanh((time - a + 5*fw_rise)/fw_rise) - tanh((time - b - 5*fw_rise)/fw_rise))}
bfwpilot fwpilot 0 v = min(v(fwgate), 1)*sin(2*pi*pilot_k*2.44e9*time)
cfwpilot fwpilot 0 1p
