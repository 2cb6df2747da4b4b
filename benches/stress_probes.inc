* Stress probes

* save what the code search, the record and the stress measures read
.save v(amp) v(src) v(RFIN) v(RFOUT) v(VCC) v(VDD) v(VDDL) v(IREF) v(comp) v(bline)
+ vcc#branch vdd#branch vddl#branch vsense#branch
+ v(xdut.vb2) v(xdut.col) v(xdut.xcore.xfinger01_mid)
+ @n.xdut.xq2bias.xrf.nr1[ibody] @n.xdut.xq2bias.xra.nr1[ibody] @q.xdut.xq2bias.xq.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger01_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger02_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger03_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger04_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger05_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger06_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger07_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger08_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger09_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger10_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger11_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger12_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger13_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger14_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger15_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger16_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger17_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger18_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger19_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger20_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger21_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger22_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger23_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger24_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger25_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger26_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger27_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger28_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger29_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger30_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xfinger31_xq2.qnpn13g2[ic] @q.xdut.xcore.xfinger32_xq2.qnpn13g2[ic]

* name the probes for the record
.control
let bline = v(bline)
let vb2 = v(xdut.vb2)
let q1c = v(xdut.xcore.xfinger01_mid)
let col = v(xdut.col)
let ib_opamp = i(vsense)

* Read Q2's base current as what q2bias hands out at VB2, the feed less the multiplier and its
* ratio string. The kit's resistors report ibody from their second pin to their first.
let ib_q2 = @n.xdut.xq2bias.xra.nr1[ibody] - @n.xdut.xq2bias.xrf.nr1[ibody] - @q.xdut.xq2bias.xq.qnpn13g2[ic]

* sum the Q2 collectors for the bus current
let ic_q2 = @q.xdut.xcore.xfinger01_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger02_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger03_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger04_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger05_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger06_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger07_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger08_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger09_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger10_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger11_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger12_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger13_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger14_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger15_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger16_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger17_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger18_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger19_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger20_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger21_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger22_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger23_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger24_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger25_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger26_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger27_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger28_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger29_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger30_xq2.qnpn13g2[ic] +
+ @q.xdut.xcore.xfinger31_xq2.qnpn13g2[ic] + @q.xdut.xcore.xfinger32_xq2.qnpn13g2[ic]
set record_extra = ( ib_opamp ib_q2 ic_q2 )
.endc
