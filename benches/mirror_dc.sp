* mirror_dc: binary weighting of the NIC tails with every bit on

* Supplies, reference and code
vdd vdd 0 {vdd}
iiref vdd iref 200u
riref iref 0 1meg
ven en 0 {vdd}
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}

* Tail drains
* Every tail drain sits at the level that the NIC's M1 source takes in the
* core, through its own ammeter; the sweep steps that level by 50 mV.
vtail tail 0 0.35
vs0p tail s0p 0
vs0n tail s0n 0
vs1p tail s1p 0
vs1n tail s1n 0
vs2p tail s2p 0
vs2n tail s2n 0
vs3p tail s3p 0
vs3n tail s3n 0

xmirror iref en d3 d2 d1 d0 s0p s0n s1p s1n s2p s2n s3p s3n f0 f1 f2 f3 h0 h1 h2 h3 nbias gb vdd 0 vco_mirror

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtail 0.3 0.4 0.05
let level = v(tail)
let s0p = i(vs0p)
let s0n = i(vs0n)
let s1p = i(vs1p)
let s1n = i(vs1n)
let s2p = i(vs2p)
let s2n = i(vs2n)
let s3p = i(vs3p)
let s3n = i(vs3n)
wrdata mirror_dc.txt level s0p s0n s1p s1n s2p s2n s3p s3n
.endc
.end
