* BOWTI running state for DC, .noise and .ac decks (tt values from the op bench)

.nodeset v(xdut.vbp)=0.740 v(xdut.v1)=0.592 v(xdut.vg)=0.918 v(xdut.vcp)=0.419
* bypass open, delay timed out
.nodeset v(xdut.fast)=0 v(xdut.xset.tim)={vdd}
