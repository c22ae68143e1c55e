* loop start, one line a block so that a swap run can drop a block's line

* filter at the lock voltage
.ic v(xdut.vctrl)={vlock} v(xdut.xfilter.zero)={vzero}

* bias core running, start-up latch released
.ic v(xdut.xbias.idle)=0 v(xdut.xbias.running)={vdd}
.nodeset v(xdut.xbias.vp)={vdd - 0.6} v(xdut.xbias.vn)=0.52

* ring kicked out of its balance point
.ic v(xdut.xvco.ring1)=0 v(xdut.xvco.ring2)={vdd} v(xdut.xvco.ring3)=0

* divider two clocks before its output falls, so that fdiv1 falls and releases
* the detectors before its first rising edge
.ic v(xdut.xdivider.q0)=0 v(xdut.xdivider.q1)=0 v(xdut.xdivider.q2)=0 v(xdut.xdivider.q3)={vdd} v(xdut.xdivider.q4)={vdd} v(xdut.xdivider.half)=0

* retimer flops all holding high outputs while the clock is low
.ic v(xdut.xretimer.xflop1.m)={vdd} v(xdut.xretimer.xflop1.s)=0 v(xdut.xretimer.xflop2.m)={vdd} v(xdut.xretimer.xflop2.s)=0 v(xdut.xretimer.xflop3.m)={vdd} v(xdut.xretimer.xflop3.s)=0
