* BOWTI running state for DC, .noise and .ac decks (tt values from the op bench)

.nodeset v(xdut.vbp)=0.733 v(xdut.v1)=0.595 v(xdut.vg)=0.88 v(xdut.vcp)=0.34
* bypass open, delay timed out
.nodeset v(xdut.fast)=0 v(xdut.xset.tim)={vdd}
