* kainic_vco
.subckt kainic_vco vdd vss iref en vtune d3 d2 d1 d0 lp ln outp outn fdiv

* Drawn core
xcore lp ln vtune iref en d3 d2 d1 d0 ptail nbias vdd vss vco_core

* Amplitude loop on the pair's tail
xalc lp ln nbias en ptail vdd vss vco_alc

* Output chain
xbuf lp ln bp bn nbias vdd vss vco_buf
xdiv2 bp bn outp outn nbias vdd vss div2_cml
xdiv8 outp outn fdiv vdd vss div8_tspc

.ends kainic_vco
